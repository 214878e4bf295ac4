// =============================================================================
// pll_logic.sv         PLL control logic, REF domain with FB and MON counters
// =============================================================================

module pll_logic
    import adamant_pkg::*;
(
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        fb,
    input  logic        mon,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [7:0]  code,
    output logic [3:0]  band,
    output logic [1:0]  range,
    output logic [1:0]  pump_range,
    output logic        park,
    output logic        fb_rst,
    output logic [2:0]  p,
    output logic [2:0]  s,
    output logic        fast,
    output logic        pd_n,
    output logic        out_en,
    output logic        mon_rst,
    output logic        lock,
    output logic        ref_lost,
    output logic        fail,
    output logic        ref_en,
    input  logic        ref_gated
);

    logic        ref_rst_n;
    logic        gated_rst_n;
    logic        fb_rst_n;
    logic        mon_rst_n;

    logic [4:0]  n;
    logic        n_written;
    logic        n_refused_unused;
    logic [3:0]  track_step;
    logic        enable;
    logic        restart;
    logic        test_start;
    logic [3:0]  table_index;
    logic        ref_lost_status;

    logic [2:0]  ref_phase;
    logic        acknowledge;
    logic        lost;

    logic [7:0]  fb_gray;
    logic [7:0]  fb_count;
    logic        window_start;
    logic        window_done;
    logic [7:0]  window_count;
    logic        search_start;
    logic        search_abort;
    logic        search_window_start;
    logic        search_done;
    logic [3:0]  search_band;
    logic [3:0]  pair_band;
    logic        pair_upper;
    logic [7:0]  pair_step;

    logic        sign;
    logic [17:0] accumulator;
    logic [7:0]  integral_code;
    logic        hold;
    logic        load;
    logic [7:0]  preset_code;
    logic [3:0]  step_select;
    logic [3:0]  run_step_select;
    logic        run_early;
    logic [1:0]  gear;

    logic        lock_active;
    logic        lock_clear;
    logic        lock_sample;
    logic        lock_flag;
    logic        lock_judged;
    logic        lock_settled;

    logic [3:0]  state;
    logic        park_request;
    logic        apply_n;
    logic [2:0]  fail_cause;
    logic [3:0]  held_band;
    logic [11:0] monitor_count;
    logic        monitor_done;
    logic        monitor_restart;

    logic        test_sweep;
    logic        forcing;
    logic [3:0]  sweep_band;
    logic [7:0]  sweep_code;
    logic        loss_expected;
    logic [7:0]  table_step;
    logic        table_step_valid;
    logic [11:0] table_lower;
    logic [11:0] table_upper;
    logic [1:0]  table_range;
    logic [14:0] gaps;
    logic        gap_found;
    logic [11:0] relock_cycles;
    logic        test_busy;
    logic        test_done;
    logic        test_refused;
    logic        test_aborted;
    logic [2:0]  test_cause;

    // -------------------------------------------------------------------------
    // Reset release in each domain
    // -------------------------------------------------------------------------
    reset_synchroniser ref_reset (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .synchronised_n (ref_rst_n)
    );

    reset_synchroniser gated_reset (
        .clk            (ref_gated),
        .rst_n          (rst_n),
        .synchronised_n (gated_rst_n)
    );

    reset_synchroniser fb_reset (
        .clk            (fb),
        .rst_n          (rst_n),
        .synchronised_n (fb_rst_n)
    );

    reset_synchroniser mon_reset (
        .clk            (mon),
        .rst_n          (rst_n),
        .synchronised_n (mon_rst_n)
    );

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    // The register flops hold their reset values until written, so the raw
    // reset releases them safely and a write is taken from the first edge.
    registers register_block (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .state         (state),
        .lock          (lock),
        .ref_lost      (lost),
        .fail          (fail),
        .fail_cause    (fail_cause),
        .code          (code),
        .band          (band),
        .range         (range),
        .pump_range    (pump_range),
        .gear          (gear),
        .monitor_count   (monitor_count),
        .test_busy       (test_busy),
        .test_done       (test_done),
        .test_refused    (test_refused),
        .test_aborted    (test_aborted),
        .test_cause      (test_cause),
        .table_range     (table_range),
        .relock_cycles   (relock_cycles),
        .table_lower     (table_lower),
        .table_upper     (table_upper),
        .gaps            (gaps),
        .gap_found       (gap_found),
        .loss_expected   (loss_expected),
        .n               (n),
        .n_written       (n_written),
        .step_select     (track_step),
        .enable          (enable),
        .restart         (restart),
        .test_start      (test_start),
        .table_index     (table_index),
        .ref_lost_status (ref_lost_status)
    );

    // -------------------------------------------------------------------------
    // Loss of reference (FB domain)
    // -------------------------------------------------------------------------
    // The detector watches the PFD's reference after the self-test's gate, so
    // a closed gate reads as a lost reference.
    gray_counter #(
        .WIDTH (3)
    ) ref_counter (
        .clk   (ref_gated),
        .rst_n (gated_rst_n),
        .gray  (ref_phase)
    );

    loss_detector loss (
        .fb          (fb),
        .rst_n       (fb_rst_n),
        .ref_phase   (ref_phase),
        .acknowledge (acknowledge),
        .ref_lost    (ref_lost)
    );

    synchroniser lost_sync (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .level        (ref_lost),
        .synchronised (lost)
    );

    // -------------------------------------------------------------------------
    // FB edge counts
    // -------------------------------------------------------------------------
    gray_counter #(
        .WIDTH (8)
    ) fb_counter (
        .clk   (fb),
        .rst_n (fb_rst_n),
        .gray  (fb_gray)
    );

    gray_sampler #(
        .WIDTH (8)
    ) fb_sample (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .gray   (fb_gray),
        .binary (fb_count)
    );

    count_window window (
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .start   (window_start),
        .sampled (fb_count),
        .done    (window_done),
        .count   (window_count)
    );

    band_search search (
        .ref_clk      (ref_clk),
        .rst_n        (ref_rst_n),
        .start        (search_start),
        .abort        (search_abort),
        .window_done  (window_done),
        .window_count (window_count),
        .pair_band    (pair_band),
        .band         (search_band),
        .window_start (search_window_start),
        .done         (search_done),
        .pair_step    (pair_step)
    );

    // -------------------------------------------------------------------------
    // Integral path and lock
    // -------------------------------------------------------------------------
    sign_capture capture (
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .early   (early),
        .sign    (sign)
    );

    integral_path integral (
        .ref_clk         (ref_clk),
        .rst_n           (ref_rst_n),
        .enable          (1'b1),
        .hold            (hold),
        .load            (load),
        .preset_code     (preset_code),
        .early           (sign),
        .step_select     (step_select),
        .run_step_select (run_step_select),
        .run_early       (run_early),
        .take_back       (run_step_select != step_select),
        .accumulator     (accumulator),
        .code            (integral_code)
    );

    lock_detect lock_detector (
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .active  (lock_active),
        .clear   (lock_clear),
        .sample  (lock_sample),
        .sign    (sign),
        .code    (accumulator[17:10]),
        .lock    (lock_flag),
        .judged  (lock_judged),
        .settled (lock_settled)
    );

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    sequencer control (
        .ref_clk             (ref_clk),
        .rst_n               (ref_rst_n),
        .enable              (enable),
        .restart             (restart),
        .n_written           (n_written),
        .n                   (n),
        .track_step          (track_step),
        .lost                (lost),
        .acknowledge         (acknowledge),
        .test_sweep          (test_sweep),
        .test_gate           (!ref_en),
        .table_step          (table_step),
        .table_step_valid    (table_step_valid),
        .sign                (sign),
        .accumulator         (accumulator),
        .hold                (hold),
        .load                (load),
        .preset_code         (preset_code),
        .step_select         (step_select),
        .run_step_select     (run_step_select),
        .run_early           (run_early),
        .gear                (gear),
        .window_start        (window_start),
        .window_done         (window_done),
        .window_count        (window_count),
        .search_start        (search_start),
        .search_abort        (search_abort),
        .search_window_start (search_window_start),
        .search_done         (search_done),
        .search_band         (search_band),
        .pair_band           (pair_band),
        .pair_upper          (pair_upper),
        .pair_step           (pair_step),
        .lock_active         (lock_active),
        .lock_clear          (lock_clear),
        .lock_sample         (lock_sample),
        .lock                (lock_flag),
        .lock_judged         (lock_judged),
        .lock_settled        (lock_settled),
        .state               (state),
        .band                (held_band),
        .range               (range),
        .pump_range          (pump_range),
        .park                (park_request),
        .fb_rst              (fb_rst),
        .apply_n             (apply_n),
        .fast                (fast),
        .pd_n                (pd_n),
        .mon_rst             (mon_rst),
        .out_en              (out_en),
        .fail                (fail),
        .fail_cause          (fail_cause)
    );

    divider_ratio ratio (
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .n       (n),
        .apply   (apply_n),
        .p       (p),
        .s       (s),
        .refused (n_refused_unused)
    );

    // -------------------------------------------------------------------------
    // Monitor
    // -------------------------------------------------------------------------
    monitor frequency_monitor (
        .ref_clk   (ref_clk),
        .rst_n     (ref_rst_n),
        .mon_rst_n (mon_rst_n),
        .mon       (mon),
        .restart   (monitor_restart),
        .count     (monitor_count),
        .done      (monitor_done)
    );

    // -------------------------------------------------------------------------
    // Self-test
    // -------------------------------------------------------------------------
    self_test test (
        .ref_clk          (ref_clk),
        .rst_n            (ref_rst_n),
        .start            (test_start),
        .forcing          (forcing),
        .interrupt        (!enable || restart || n_written),
        .state            (state),
        .lock             (lock_flag),
        .lost             (lost),
        .lost_status      (ref_lost_status),
        .range            (range),
        .window_done      (monitor_done),
        .window_count     (monitor_count),
        .window_restart   (monitor_restart),
        .sweep            (test_sweep),
        .sweep_band       (sweep_band),
        .sweep_code       (sweep_code),
        .ref_en           (ref_en),
        .loss_expected    (loss_expected),
        .pair_band        (pair_band),
        .pair_upper       (pair_upper),
        .table_step       (table_step),
        .table_step_valid (table_step_valid),
        .table_index      (table_index),
        .table_lower      (table_lower),
        .table_upper      (table_upper),
        .gaps             (gaps),
        .gap_found        (gap_found),
        .relock_cycles    (relock_cycles),
        .table_range      (table_range),
        .busy             (test_busy),
        .done             (test_done),
        .refused          (test_refused),
        .aborted          (test_aborted),
        .cause            (test_cause)
    );

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // The FB-domain flag parks the pump and drops lock at once, with or
    // without REF edges to clock the sequencer. The sweep's band and code
    // reach the ring one cycle after the sequencer has parked the pump and
    // out_en has fallen, so the output buffer stops before the ring leaves
    // the locked frequency.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            forcing <= 1'b0;
        else
            forcing <= test_sweep && (state == SELFTEST);
    end

    assign band    = forcing ? sweep_band : held_band;
    assign code    = forcing ? sweep_code : integral_code;
    assign park    = park_request || ref_lost || !ref_en;
    assign lock    = lock_flag && !ref_lost;

endmodule
