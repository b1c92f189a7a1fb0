// begam_modulator: real-number model of the modulator loop, one update per clock.
// Each rising edge of p1 runs one period of the loop equations in FS: int2 integrates
// x1 of the last period, the adder sums u, x1 and the fresh x2, the two comparators
// decide, and int1 integrates u less the DAC level. Leaks, gains, offsets, thresholds,
// output limits and noise come from the corner's parameter file (make model), else the
// plan's ideal loop.
`timescale 1ns/1ps

module begam_modulator (
    input  logic p1,
    input  real  u,
    output logic code_du,
    output logic code_dd,
    output real  x1,
    output real  x2,
    output real  y
);

`ifdef BEGAM_PARAMS
    `include `BEGAM_PARAMS
`else
    // plan's ideal loop
    localparam real B         = 0.5;      // CS1/CI1
    localparam real A2        = 0.5;      // CS2/CI2
    localparam real LEAK1     = 1.0;      // share of x1 kept over a period
    localparam real LEAK2     = 1.0;      // share of x2 kept over a period
    localparam real GAIN_U    = 1.0 / 3;  // g f0
    localparam real GAIN_X1   = 2.0 / 3;  // g f1
    localparam real GAIN_X2   = 4.0 / 3;  // g f2
    localparam real STROBE    = 0.0;      // share of the sum missing at the strobe
    localparam real ADDER_OFF = 0.0;
    localparam real INT1_OFF  = 0.0;
    localparam real TH_HIGH   = 1.0 / 6;
    localparam real TH_LOW    = -1.0 / 6;
    localparam real NOISE_RMS = 0.0;      // input-referred, per sample
    localparam real X1_LIMIT  = 1.0e9;    // no output limit
    localparam real X2_LIMIT  = 1.0e9;
`endif

    // noise switch and seed, set by the testbench
    bit     noise_on = 1'b1;
    integer seed     = 1;

    real x1_state = 0.0;
    real x2_state = 0.0;
    real u_half   = 0.0;
    bit  started  = 1'b0;

    function automatic real limit(input real value, input real bound);
        return (value > bound) ? bound : ((value < -bound) ? -bound : value);
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // start from given integrator states (agreement runs)
    task automatic set_state(input real x1_start, input real x2_start, input real u_start);
        x1_state = x1_start;
        x2_state = x2_start;
        u_half   = u_start;
        started  = 1'b1;
    endtask

    initial begin
        code_du = 1'b0;
        code_dd = 1'b0;
        x1 = 0.0;
        x2 = 0.0;
        y  = 0.0;
    end

    always @(posedge p1) begin : period
        real sum, v, un;
        if (!started) begin
            u_half  = u;
            started = 1'b1;
        end
        un = u + INT1_OFF;
        if (noise_on && NOISE_RMS > 0.0)
            un = un + NOISE_RMS * gauss();

        // int2 integrates x1 of the last period
        x2_state = limit(LEAK2 * x2_state + A2 * x1_state, X2_LIMIT);

        // adder, read at the strobe
        sum = (1.0 - STROBE) * (GAIN_U * u_half + GAIN_X1 * x1_state + GAIN_X2 * x2_state) + ADDER_OFF;

        // two comparators
        if (sum > TH_HIGH)
            v = 1.0;
        else if (sum < TH_LOW)
            v = -1.0;
        else
            v = 0.0;

        // int1 integrates u less the DAC level
        x1_state = limit(LEAK1 * x1_state + B * (un - v), X1_LIMIT);
        u_half = u;

        code_du <= (v > 0.5);
        code_dd <= (v < -0.5);
        x1 <= x1_state;
        x2 <= x2_state;
        y  <= sum;
    end

endmodule
