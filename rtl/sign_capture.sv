// =============================================================================
// sign_capture.sv      falling-edge capture of the sense flop decision
// =============================================================================

module sign_capture (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic early,
    output logic sign
);

    // The sense flop resolves after the rising edge, so the decision is taken
    // half a period later. The path from this flop into the rising-edge adder
    // is a half-cycle path and is constrained as such in the flow.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            sign <= 1'b0;
        else
            sign <= early;
    end

endmodule
