// Drives the model with a coherent tone or a DC level and writes one code a line.
`timescale 1ns/1ps

module begam_model_tb;

    localparam real PERIOD_NS = 390.625;

    logic p1 = 1'b0;
    real  u = 0.0;
    logic code_du, code_dd;
    real  x1, x2, y;

    begam_modulator dut (.*);

    real    amplitude = 0.5, tone_hz = 2500.0, level = 0.0, phase = 0.0;
    real    x1_start = 0.0, x2_start = 0.0;
    integer clocks = 65536, warmup = 64, seed = 1, noise = 1, start_state = 0;
    string  codes_path = "codes.txt", states_path = "";
    integer codes_file, states_file, n;

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("tone=%f", tone_hz));
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise));
        void'($value$plusargs("codes=%s", codes_path));
        void'($value$plusargs("states=%s", states_path));
        if ($value$plusargs("x1=%f", x1_start) && $value$plusargs("x2=%f", x2_start))
            start_state = 1;

        dut.seed = seed;
        dut.noise_on = (noise != 0);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);
        if (states_path != "") begin
            states_file = $fopen(states_path, "w");
            if (states_file == 0) $fatal(1, "cannot write %s", states_path);
        end

        for (n = -warmup; n < clocks; n++) begin
            u = level + amplitude * $sin(6.283185307179586 * tone_hz * n * PERIOD_NS * 1e-9 + phase);
            if (n == 0 && start_state) dut.set_state(x1_start, x2_start, u);
            #(PERIOD_NS / 2) p1 = 1'b1;
            #(PERIOD_NS / 2) p1 = 1'b0;
            if (n >= 0) begin
                $fdisplay(codes_file, "%0d", code_du ? 1 : (code_dd ? -1 : 0));
                if (states_path != "") $fdisplay(states_file, "%.6f %.6f %.6f", x1, x2, y);
            end
        end
        $fclose(codes_file);
        if (states_path != "") $fclose(states_file);
        $display("model done: %0d clocks", clocks);
        $finish;
    end

endmodule
