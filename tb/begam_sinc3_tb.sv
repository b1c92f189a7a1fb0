// Self-checking testbench of begam_sinc3 driven by the modulator model
`timescale 1ns / 1ps

module begam_sinc3_tb;

    localparam real PERIOD = 390.625;
    localparam real P1_HIGH = 170.0;
    localparam int  TAPS = 190;
    localparam int  FULL_SCALE = 262144;
    localparam int  MAX_EDGES = 32768;
    localparam int  MIN_WORDS = 120;

    // The sample register, three integrators and the output register delay a code by
    // five edges. So the word read at edge k (k = 0 on the first edge with rst_n high,
    // outputs read just before the edge) holds the codes sampled at edges k-5 and
    // earlier, and codes before the reset release count as 0.
    parameter int LATENCY = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  u = 0.0;

    logic model_du, model_dd;
    real  x1, x2, y;

    logic held = 1'b0;
    logic held_du = 1'b0;
    logic held_dd = 1'b0;
    wire  code_du = held ? held_du : model_du;
    wire  code_dd = held ? held_dd : model_dd;

    logic signed [19:0] dout;
    logic               valid;

    begam_modulator modulator (
        .p1(clk), .u(u), .code_du(model_du), .code_dd(model_dd), .x1(x1), .x2(x2), .y(y)
    );

    begam_sinc3 dut (
        .clk(clk), .rst_n(rst_n), .code_du(code_du), .code_dd(code_dd), .dout(dout), .valid(valid)
    );

    // p1
    initial begin
        #(PERIOD - P1_HIGH);
        forever begin
            clk = 1'b1;
            #(P1_HIGH);
            clk = 1'b0;
            #(PERIOD - P1_HIGH);
        end
    end

    // sinc3 impulse response: three 64-sample boxcars convolved
    int box [0:63];
    int pair [0:126];
    int impulse [0:TAPS-1];

    initial begin
        foreach (box[i]) box[i] = 1;
        foreach (pair[i]) pair[i] = 0;
        foreach (impulse[i]) impulse[i] = 0;
        for (int i = 0; i < 64; i++)
            for (int j = 0; j < 64; j++)
                pair[i + j] += box[i] * box[j];
        for (int i = 0; i < 127; i++)
            for (int j = 0; j < 64; j++)
                impulse[i + j] += pair[i] * box[j];
    end

    // recorded codes since the last reset release
    int code_log [0:MAX_EDGES-1];
    int edge_index = 0;
    int edges_total = 0;
    logic reset_seen = 1'b0;
    logic reset_last_edge = 1'b0;

    int failures = 0;
    int unknown_outputs = 0;
    int words = 0;
    int words_since_reset = 0;
    int resets_mid_run = 0;
    int short_after_reset = 0;
    int word_max = 0;
    int word_min = 0;

    function automatic int reference_word(int k);
        int sum = 0;
        for (int i = 0; i < TAPS; i++)
            if (k - LATENCY - i >= 0)
                sum += impulse[i] * code_log[k - LATENCY - i];
        return sum;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ns, edge %0d after release: %s", $realtime, edge_index, what);
    endtask

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known,
    // so unknowns are found by reduction instead.
    function automatic logic has_unknown(logic [20:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // unknowns on both clock edges once reset has been applied
    always @(negedge clk)
        if (reset_seen && has_unknown({dout, valid}))
            unknown_outputs++;

    always @(posedge clk) begin
        int expected;

        if (reset_seen && has_unknown({dout, valid}))
            unknown_outputs++;

        // outputs registered on the previous edge
        if (reset_last_edge) begin
            if (dout !== 20'sd0 || valid !== 1'b0)
                fail($sformatf("outputs not cleared by reset: dout %0d valid %b", dout, valid));
        end else if (reset_seen && edge_index > 0) begin
            if (valid !== (edge_index % 64 == 0))
                fail($sformatf("valid %b, expected %b", valid, edge_index % 64 == 0));
            if (edge_index % 64 == 0) begin
                expected = reference_word(edge_index);
                words++;
                words_since_reset++;
                if (dout !== expected[19:0])
                    fail($sformatf("dout %0d, reference %0d", dout, expected));
                if (expected > word_max) word_max = expected;
                if (expected < word_min) word_min = expected;
            end
        end

        // this edge's inputs
        if (rst_n === 1'b0) begin
            if (reset_seen && edge_index > 0) begin
                resets_mid_run++;
                if (words_since_reset < 3)
                    short_after_reset++;
            end
            reset_seen = 1'b1;
            reset_last_edge = 1'b1;
            edge_index = 0;
            words_since_reset = 0;
        end else if (rst_n === 1'b1 && reset_seen) begin
            if (has_unknown({19'd0, code_du, code_dd}))
                fail("unknown code from the modulator");
            if (edge_index >= MAX_EDGES)
                $fatal(1, "code log full");
            code_log[edge_index] = (code_du === 1'b1 && code_dd !== 1'b1) ?  1 :
                                   (code_dd === 1'b1 && code_du !== 1'b1) ? -1 : 0;
            edge_index++;
            reset_last_edge = 1'b0;
        end else if (rst_n !== 1'b1) begin
            fail("rst_n unknown");
        end
        edges_total++;
    end

    // stimulus, changed between p1 edges
    task automatic level(real value, int clocks);
        held = 1'b0;
        u = value;
        repeat (clocks) @(negedge clk);
    endtask

    task automatic sine(real amplitude, int period_clocks, int clocks);
        held = 1'b0;
        for (int n = 0; n < clocks; n++) begin
            u = amplitude * $sin(2.0 * 3.14159265358979 * n / period_clocks);
            @(negedge clk);
        end
    endtask

    task automatic hold(int code, int clocks);
        held = 1'b1;
        held_du = (code == 1);
        held_dd = (code == -1);
        repeat (clocks) @(negedge clk);
    endtask

    task automatic random_codes(int clocks);
        int seed = 20261;
        int draw;
        held = 1'b1;
        for (int n = 0; n < clocks; n++) begin
            draw = $random(seed) & 3;
            held_du = draw[0];
            held_dd = draw[1];
            @(negedge clk);
        end
    endtask

    task automatic reset_for(int clocks);
        rst_n = 1'b0;
        repeat (clocks) @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        @(negedge clk);
        reset_for(4);

        level(-0.5, 1024);
        level(0.0, 1024);
        level(0.5, 1024);

        // full scale, long enough for the second and third integrators to wrap
        hold(1, 1100);
        hold(-1, 320);
        hold(0, 256);

        // every input pair, both asserted included
        random_codes(512);

        sine(0.5, 1280, 2560);

        // resets with the filter full
        reset_for(3);
        sine(0.5, 1280, 1024);
        hold(1, 300);
        reset_for(1);
        level(-0.5, 700);

        repeat (2) @(negedge clk);

        if (words < MIN_WORDS)
            fail($sformatf("only %0d words compared", words));
        if (word_max != FULL_SCALE || word_min != -FULL_SCALE)
            fail($sformatf("reference span %0d .. %0d misses full scale", word_min, word_max));
        if (resets_mid_run != 2)
            fail($sformatf("%0d mid-run resets seen, expected 2", resets_mid_run));
        if (short_after_reset != 0 || words_since_reset < 3)
            fail("fewer than three words compared after a reset");

        $display("words compared %0d over %0d edges", words, edges_total);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("decim_bench end");
        $finish;
    end

    initial begin
        #(PERIOD * MAX_EDGES);
        $fatal(1, "watchdog: stimulus did not finish");
    end

endmodule
