// ==============================================================================
// habix_encoder_reset_tb.sv : unknown CODE bits after reset
// ==============================================================================

`timescale 1ns / 1ps

module habix_encoder_reset_tb;

    localparam int  PERIOD  = 5;
    localparam int  SEED    = 7;
    localparam int  CYCLES  = 40;
    localparam real STEP    = 0.25;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [6:0] therm = 7'bx;
    logic [2:0] code;

    habix_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------------
    // THERM stays unknown for the first cycles, as at power-up, then moves at
    // odd times in every cycle so that no edge sees it settled by chance.

    int seed = SEED;

    initial begin
        #(3.3 * PERIOD);
        forever begin
            therm = 7'($random(seed));
            #(0.7 + (($random(seed) & 32'h7) * 0.5));
        end
    end

    // ------------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------------
    // Every STEP from the assertion of reset on, each CODE bit that is X or Z
    // counts once. Before it, CODE must be seen unknown at least once, or the
    // monitor could not tell an unknown bit from a known one.

    logic reset_seen = 1'b0;
    int   unknown    = 0;
    int   early      = 0;
    int   samples    = 0;

    always @(negedge rst_n) reset_seen = 1'b1;

    initial begin
        #0.1;
        forever begin
            if (reset_seen) begin
                samples++;
                for (int bit_index = 0; bit_index < 3; bit_index++)
                    if ($isunknown(code[bit_index])) begin
                        unknown++;
                        if (unknown <= 10)
                            $display("%8.2f ns  code[%0d] is %b with rst_n %b",
                                     $realtime, bit_index, code[bit_index], rst_n);
                    end
            end else if ($isunknown(code))
                early++;
            #STEP;
        end
    end

    // ------------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------------
    // Asserted and released away from the clock edges, first while THERM is
    // still unknown, then again in mid-run for less than one cycle.

    initial begin
        #(2.6 * PERIOD) rst_n = 1'b0;
        #(3.3 * PERIOD) rst_n = 1'b1;
        #(10.45 * PERIOD) rst_n = 1'b0;
        #(0.3 * PERIOD) rst_n = 1'b1;
        #(CYCLES * PERIOD);

        if (early == 0)
            $fatal(1, "habix_encoder_reset_tb: CODE was never unknown before reset");
        if (samples < CYCLES * PERIOD / STEP)
            $fatal(1, "habix_encoder_reset_tb: %0d samples after reset, too few", samples);
        $display("habix_encoder_reset_tb: %0d samples after reset", samples);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
