// =============================================================================
// divider_ratio.sv     N register decode into program and swallow counts
// =============================================================================

module divider_ratio (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [4:0] n,
    input  logic       apply,
    output logic [2:0] p,
    output logic [2:0] s,
    output logic       refused
);

    localparam logic [4:0] N_MINIMUM = 5'd16;
    localparam logic [4:0] N_MAXIMUM = 5'd24;
    localparam logic [4:0] N_RESET   = 5'd20;

    logic accepted;

    assign accepted = (n >= N_MINIMUM) && (n <= N_MAXIMUM);

    // apply is high only where fb_rst is high on both sides of the edge, so a
    // new ratio never reaches counters that are running. A refused value keeps
    // the last good ratio.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            p       <= N_RESET[4:2];
            s       <= {1'b0, N_RESET[1:0]};
            refused <= 1'b0;
        end else begin
            refused <= !accepted;
            if (accepted && apply) begin
                p <= n[4:2];
                s <= {1'b0, n[1:0]};
            end
        end
    end

endmodule
