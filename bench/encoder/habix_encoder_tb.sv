// ==============================================================================
// habix_encoder_tb.sv : encoder against a reference ones count
// ==============================================================================

`timescale 1ns / 1ps

module habix_encoder_tb;

    localparam int PERIOD   = 5;
    localparam int PATTERNS = 128;
    localparam int RANDOM   = 2000;
    localparam int SEED     = 20261225;
    localparam int SHOWN    = 10;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] therm = 7'd0;
    logic [2:0] code;

    habix_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------------
    // Counted by clearing the lowest set bit, so the reference shares no
    // structure with the RTL's sum.

    function automatic logic [2:0] ones(input logic [6:0] value);
        logic [6:0] rest = value;
        int         total = 0;
        while (rest != 0) begin
            rest  = rest & (rest - 7'd1);
            total = total + 1;
        end
        return 3'(total);
    endfunction

    // ------------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------------

    int         failures = 0;
    int         checked  = 0;
    logic [6:0] captured;

    task automatic judge(input logic [2:0] expected, input string what);
        checked++;
        if (code !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("%8.2f ns  %s: therm %b gave code %b, expected %b",
                         $realtime, what, captured, code, expected);
        end
    endtask

    // THERM changes on the falling edge. One nanosecond later CODE must hold
    // the count of the value sampled at the last rising edge, which tells a
    // registered output from a combinational one.
    logic pending = 1'b0;

    task automatic apply(input logic [6:0] value);
        @(negedge clk);
        therm = value;
        #1 if (pending) judge(ones(captured), "count");
        @(posedge clk);
        captured = therm;
        pending  = 1'b1;
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    int seed = SEED;
    int expected_checks;

    initial begin
        repeat (3) @(posedge clk);
        #1.3 rst_n = 1'b1;

        // Every pattern, bubbles included
        for (int pattern = 0; pattern < PATTERNS; pattern++)
            apply(7'(pattern));

        // Seeded random sequence
        for (int step = 0; step < RANDOM; step++)
            apply(7'($random(seed)));

        // Reset in mid-cycle from a full code, with THERM moving, held over two
        // rising edges
        apply(7'b1111111);
        apply(7'b0111111);
        @(negedge clk);
        therm = 7'($random(seed));
        #1 judge(ones(captured), "count");
        pending = 1'b0;
        #0.5 rst_n = 1'b0;
        #0.1 judge(3'd0, "reset asserted");
        repeat (2) begin
            @(posedge clk);
            therm = 7'($random(seed));
            #1 judge(3'd0, "reset held");
        end
        @(negedge clk);
        #0.9 rst_n = 1'b1;
        #0.1 judge(3'd0, "reset released");

        // Back to counting after the release
        for (int step = 0; step < 16; step++)
            apply(7'($random(seed)));
        apply(7'd0);

        expected_checks = PATTERNS + RANDOM + 2 + 4 + 16;
        if (checked != expected_checks)
            $fatal(1, "habix_encoder_tb: %0d checks ran, %0d expected", checked, expected_checks);
        $display("habix_encoder_tb: %0d checks", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
