// =============================================================================
// count_window.sv      FB edges over a 64-cycle REF window
// =============================================================================

module count_window #(
    parameter int SETTLE = 2,
    parameter int WINDOW = 64
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] sampled,
    output logic       done,
    output logic [7:0] count
);

    localparam logic [7:0] OPEN  = 8'(SETTLE);
    localparam logic [7:0] CLOSE = 8'(SETTLE + WINDOW);

    logic       busy;
    logic [7:0] cycle;
    logic [7:0] first;
    logic       window_clk;

    // Outside RANGE and SEARCH no window runs, and the flops hold once the
    // last done pulse has cleared. The gate is open in reset, as the
    // self-test's is.
    clock_gate gate (
        .clk    (ref_clk),
        .enable (!rst_n || start || busy || done),
        .gated  (window_clk)
    );

    // start restarts a window in progress
    always_ff @(posedge window_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            cycle <= '0;
            first <= '0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy  <= 1'b1;
                cycle <= 8'd1;
            end else if (busy) begin
                cycle <= cycle + 1'b1;
                if (cycle == OPEN)
                    first <= sampled;
                if (cycle == CLOSE) begin
                    count <= sampled - first;
                    done  <= 1'b1;
                    busy  <= 1'b0;
                end
            end
        end
    end

endmodule
