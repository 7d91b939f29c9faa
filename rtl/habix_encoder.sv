// ==============================================================================
// habix_encoder.sv : thermometer ones count, registered
// ==============================================================================

module habix_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    output logic [2:0] code
);

    // Ones count
    // A plain sum rather than a priority encoder, so a single bubble moves the
    // code by one step at most.
    logic [2:0] count;

    always_comb begin
        count = 3'd0;
        for (int k = 0; k < 7; k++)
            count = count + 3'(therm[k]);
    end

    // Output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 3'd0;
        else
            code <= count;
    end

endmodule
