// =============================================================================
// synchroniser.sv      two-flop synchroniser of one level
// =============================================================================

module synchroniser (
    input  logic clk,
    input  logic rst_n,
    input  logic level,
    output logic synchronised
);

    logic first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first        <= 1'b0;
            synchronised <= 1'b0;
        end else begin
            first        <= level;
            synchronised <= first;
        end
    end

endmodule
