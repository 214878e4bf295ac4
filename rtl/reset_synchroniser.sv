// =============================================================================
// reset_synchroniser.sv  asynchronous assert, synchronous release of reset
// =============================================================================

module reset_synchroniser (
    input  logic clk,
    input  logic rst_n,
    output logic synchronised_n
);

    logic first_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_n        <= 1'b0;
            synchronised_n <= 1'b0;
        end else begin
            first_n        <= 1'b1;
            synchronised_n <= first_n;
        end
    end

endmodule
