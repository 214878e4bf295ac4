// =============================================================================
// loss_detector.sv     loss of reference, counted in the FB domain
// =============================================================================

module loss_detector #(
    parameter int QUIET_EDGES = 8
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic [2:0] ref_phase,
    input  logic       acknowledge,
    output logic       ref_lost
);

    // The last REF edge shows as a change three FB edges later, through the
    // two flops and the compare, so that many are taken off the quiet count.
    localparam int         SYNC_EDGES = 3;
    localparam logic [3:0] THRESHOLD  = 4'(QUIET_EDGES - SYNC_EDGES);

    logic [2:0] phase_first;
    logic [2:0] phase_second;
    logic [2:0] phase_last;
    logic [3:0] quiet;
    logic [3:0] quiet_next;
    logic       acknowledged;

    // -------------------------------------------------------------------------
    // REF activity
    // -------------------------------------------------------------------------
    // ref_phase is a Gray count of REF edges. A sampled value that differs from
    // the one before means REF moved, whatever the ratio of the two clocks.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            phase_first  <= '0;
            phase_second <= '0;
            phase_last   <= '0;
        end else begin
            phase_first  <= ref_phase;
            phase_second <= phase_first;
            phase_last   <= phase_second;
        end
    end

    assign quiet_next = (phase_second != phase_last) ? 4'd0 :
                        (quiet == THRESHOLD)           ? quiet : quiet + 1'b1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            quiet <= '0;
        else
            quiet <= quiet_next;
    end

    // -------------------------------------------------------------------------
    // Sticky flag
    // -------------------------------------------------------------------------
    synchroniser acknowledge_sync (
        .clk          (fb),
        .rst_n        (rst_n),
        .level        (acknowledge),
        .synchronised (acknowledged)
    );

    // a quiet REF wins over the acknowledgement
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            ref_lost <= 1'b0;
        else if (quiet_next == THRESHOLD)
            ref_lost <= 1'b1;
        else if (acknowledged)
            ref_lost <= 1'b0;
    end

endmodule
