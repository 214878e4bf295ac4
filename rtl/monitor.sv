// =============================================================================
// monitor.sv           divide-by-32 edges over a 2048-cycle REF window
// =============================================================================

module monitor (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        mon_rst_n,
    input  logic        mon,
    input  logic        restart,
    output logic [11:0] count,
    output logic        done
);

    localparam int WIDTH = 12;

    logic [WIDTH-1:0] mon_gray;
    logic [WIDTH-1:0] sampled;
    logic [WIDTH-1:0] window_start;
    logic [10:0]      cycle;

    // -------------------------------------------------------------------------
    // MON domain
    // -------------------------------------------------------------------------
    gray_counter #(
        .WIDTH (WIDTH)
    ) mon_counter (
        .clk   (mon),
        .rst_n (mon_rst_n),
        .gray  (mon_gray)
    );

    // -------------------------------------------------------------------------
    // REF window
    // -------------------------------------------------------------------------
    gray_sampler #(
        .WIDTH (WIDTH)
    ) mon_sample (
        .clk    (ref_clk),
        .rst_n  (rst_n),
        .gray   (mon_gray),
        .binary (sampled)
    );

    // Back-to-back windows share their end samples. A restart opens a new
    // window at once and drops the one in progress, without a done pulse.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            window_start <= '0;
            count        <= '0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (restart) begin
                cycle        <= '0;
                window_start <= sampled;
            end else begin
                cycle <= cycle + 1'b1;
                if (cycle == '1) begin
                    window_start <= sampled;
                    count        <= sampled - window_start;
                    done         <= 1'b1;
                end
            end
        end
    end

endmodule
