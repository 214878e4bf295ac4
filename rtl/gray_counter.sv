// =============================================================================
// gray_counter.sv      Gray-coded edge counter in its own clock domain
// =============================================================================

module gray_counter #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // The Gray value alone is stored, so only one output bit moves an edge,
    // and the count is decoded from it.
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
        assign count[bit_index] = ^gray[WIDTH-1:bit_index];
    end

    assign count_next = count + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gray <= '0;
        else
            gray <= count_next ^ (count_next >> 1);
    end

endmodule
