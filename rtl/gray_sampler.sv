// =============================================================================
// gray_sampler.sv      two-flop sample of a Gray count, binary out
// =============================================================================

module gray_sampler #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;

    // first stage may go metastable; one Gray bit moves at a time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first  <= '0;
            second <= '0;
        end else begin
            first  <= gray;
            second <= first;
        end
    end

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
        assign binary[bit_index] = ^second[WIDTH-1:bit_index];
    end

endmodule
