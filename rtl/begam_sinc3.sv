// begam_sinc3: sinc3 decimate-by-64 filter for the modulator's three-level code.
// The code (+1 on DU, 0 on DN, -1 on DD) is registered on every rising edge of p1 and
// summed by three 20-bit wrap-around integrators at fs. Every 64th clock the third integrator
// feeds three first-difference combs, and the word (DC gain 2^18, full scale +-262144) appears
// on dout with valid high for one clock, five clocks after the last code that it contains.
module begam_sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               code_du,
    input  logic               code_dd,
    output logic signed [19:0] dout,
    output logic               valid
);

    logic signed [19:0] sample;
    logic signed [19:0] integ1, integ2, integ3;
    logic signed [19:0] comb1_z, comb2_z, comb3_z;
    logic signed [19:0] diff1, diff2, diff3;
    logic        [5:0]  phase;

    // both asserted is illegal in the decoder; it is read as 0
    always_ff @(posedge clk) begin
        if (!rst_n)
            sample <= '0;
        else if (code_du && !code_dd)
            sample <= 20'sd1;
        else if (code_dd && !code_du)
            sample <= -20'sd1;
        else
            sample <= '0;
    end

    // integrators, wrap-around by design
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // decimation phase
    always_ff @(posedge clk) begin
        if (!rst_n)
            phase <= '0;
        else
            phase <= phase + 6'd1;
    end

    // combs at fs/64
    assign diff1 = integ3 - comb1_z;
    assign diff2 = diff1 - comb2_z;
    assign diff3 = diff2 - comb3_z;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            comb1_z <= '0;
            comb2_z <= '0;
            comb3_z <= '0;
            dout    <= '0;
            valid   <= 1'b0;
        end else begin
            valid <= (phase == 6'd63);
            if (phase == 6'd63) begin
                comb1_z <= integ3;
                comb2_z <= diff1;
                comb3_z <= diff2;
                dout    <= diff3;
            end
        end
    end

endmodule
