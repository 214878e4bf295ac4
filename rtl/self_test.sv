// =============================================================================
// self_test.sv         band sweep on the monitor and timed relock
// =============================================================================

module self_test
    import adamant_pkg::*;
#(
    parameter int SETTLE_CYCLES = 16,
    parameter int GATE_CYCLES   = 500
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // request and sequencer
    input  logic        start,
    input  logic        forcing,
    input  logic        interrupt,
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lost,
    input  logic        lost_status,
    input  logic [1:0]  range,

    // monitor
    input  logic        window_done,
    input  logic [11:0] window_count,
    output logic        window_restart,

    // overrides
    output logic        sweep,
    output logic [3:0]  sweep_band,
    output logic [7:0]  sweep_code,
    output logic        ref_en,
    output logic        loss_expected,

    // rail rule
    input  logic [3:0]  pair_band,
    input  logic        pair_upper,
    output logic [7:0]  table_step,
    output logic        table_step_valid,

    // results
    input  logic [3:0]  table_index,
    output logic [11:0] table_lower,
    output logic [11:0] table_upper,
    output logic [14:0] gaps,
    output logic        gap_found,
    output logic [11:0] relock_cycles,
    output logic [1:0]  table_range,
    output logic        busy,
    output logic        done,
    output logic        refused,
    output logic        aborted,
    output logic [2:0]  cause
);

    // -------------------------------------------------------------------------
    // Encodings and constants
    // -------------------------------------------------------------------------
    localparam logic [2:0] IDLE             = 3'd0;
    localparam logic [2:0] SWEEP            = 3'd1;
    localparam logic [2:0] RESTORE          = 3'd2;
    localparam logic [2:0] GATE             = 3'd3;
    localparam logic [2:0] RELOCK           = 3'd4;

    localparam logic [2:0] CAUSE_NONE       = 3'd0;
    localparam logic [2:0] REFUSED_UNLOCKED = 3'd1;
    localparam logic [2:0] REFUSED_LOST     = 3'd2;
    localparam logic [2:0] CAUSE_FAIL       = 3'd3;
    localparam logic [2:0] CAUSE_LOST       = 3'd4;
    localparam logic [2:0] CAUSE_INTERRUPT  = 3'd5;
    localparam logic [2:0] CAUSE_TIMEOUT    = 3'd6;

    localparam logic [8:0] SETTLE_LAST      = 9'(SETTLE_CYCLES - 1);
    localparam logic [8:0] GATE_LAST        = 9'(GATE_CYCLES - 1);

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    logic [2:0]  phase;
    logic [4:0]  point;
    logic [8:0]  timer;
    logic        measuring;
    logic        opened;
    logic        cleared;
    logic        table_valid;
    logic [11:0] lower [16];
    logic [11:0] upper [16];

    logic        accepted;
    logic        abort;
    logic [2:0]  abort_cause;
    logic        running;
    logic        test_clk;

    assign sweep_band    = point[4:1];
    assign sweep_code    = point[0] ? 8'd255 : 8'd0;
    assign loss_expected = (phase == GATE) || (phase == RELOCK && !cleared);
    assign accepted      = start && (phase == IDLE) && (state == TRACK) && lock && !lost && !lost_status;

    // Aborts. A loss of the real reference is one seen outside the gate's own,
    // which lasts from the closing until the flag first clears after opening.
    always_comb begin
        abort       = 1'b0;
        abort_cause = CAUSE_NONE;
        if (phase != IDLE) begin
            if (interrupt) begin
                abort       = 1'b1;
                abort_cause = CAUSE_INTERRUPT;
            end else if (state == FAIL) begin
                abort       = 1'b1;
                abort_cause = CAUSE_FAIL;
            end else if (lost && !loss_expected) begin
                abort       = 1'b1;
                abort_cause = CAUSE_LOST;
            end else if (phase == RELOCK && relock_cycles == '1) begin
                abort       = 1'b1;
                abort_cause = CAUSE_TIMEOUT;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // Each sweep point waits SETTLE_CYCLES, and one more for the monitor's
    // restart, after the band and code move. The ring and DAC settle in a few
    // ns, but the divide-by-32 period in flight (up to 4 cycles at the slowest
    // band), the MON Gray register and the two REF sampling flops carry the
    // old frequency for up to 7 cycles; 16 gives twice that.
    always_ff @(posedge test_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            point          <= '0;
            timer          <= '0;
            measuring      <= 1'b0;
            opened         <= 1'b0;
            cleared        <= 1'b0;
            window_restart <= 1'b0;
            sweep          <= 1'b0;
            ref_en         <= 1'b1;
            table_valid    <= 1'b0;
            table_range    <= '0;
            relock_cycles  <= '0;
            busy           <= 1'b0;
            done           <= 1'b0;
            refused        <= 1'b0;
            aborted        <= 1'b0;
            cause          <= CAUSE_NONE;
            for (int index = 0; index < 16; index++) begin
                lower[index] <= '0;
                upper[index] <= '0;
            end
        end else begin
            window_restart <= 1'b0;

            if (abort) begin
                phase   <= IDLE;
                sweep   <= 1'b0;
                ref_en  <= 1'b1;
                busy    <= 1'b0;
                aborted <= 1'b1;
                cause   <= abort_cause;
            end else begin
                case (phase)
                    IDLE:
                        if (accepted) begin
                            phase         <= SWEEP;
                            point         <= '0;
                            timer         <= '0;
                            measuring     <= 1'b0;
                            sweep         <= 1'b1;
                            table_valid   <= 1'b0;
                            table_range   <= range;
                            relock_cycles <= '0;
                            busy          <= 1'b1;
                            done          <= 1'b0;
                            refused       <= 1'b0;
                            aborted       <= 1'b0;
                            cause         <= CAUSE_NONE;
                        end else if (start) begin
                            refused <= 1'b1;
                            cause   <= (lost || lost_status) ? REFUSED_LOST : REFUSED_UNLOCKED;
                        end

                    // the sequencer parks the pump and hands over in SELFTEST
                    SWEEP:
                        if (forcing) begin
                            if (!measuring) begin
                                timer <= timer + 9'd1;
                                if (timer == SETTLE_LAST)
                                    window_restart <= 1'b1;
                                measuring <= window_restart;
                            end else if (window_done) begin
                                if (point[0])
                                    upper[point[4:1]] <= window_count;
                                else
                                    lower[point[4:1]] <= window_count;
                                point     <= point + 5'd1;
                                timer     <= '0;
                                measuring <= 1'b0;
                                if (point == '1) begin
                                    phase       <= RESTORE;
                                    sweep       <= 1'b0;
                                    table_valid <= 1'b1;
                                end
                            end
                        end

                    // held band and code, re-acquired through ACQUIRE
                    RESTORE:
                        if (state == TRACK && lock) begin
                            phase  <= GATE;
                            timer  <= '0;
                            ref_en <= 1'b0;
                        end

                    GATE: begin
                        timer <= timer + 9'd1;
                        if (timer == GATE_LAST) begin
                            phase   <= RELOCK;
                            ref_en  <= 1'b1;
                            opened  <= 1'b0;
                            cleared <= 1'b0;
                        end
                    end

                    // counted from the first reference edge through the gate
                    RELOCK: begin
                        opened <= 1'b1;
                        if (!lost)
                            cleared <= 1'b1;
                        if (state == TRACK && lock && !lost) begin
                            phase <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end else if (opened) begin
                            relock_cycles <= relock_cycles + 12'd1;
                        end
                    end

                    default:
                        phase <= IDLE;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Band table
    // -------------------------------------------------------------------------
    // Band 0 is the fastest. A gap lies between a band and the next slower
    // one where the faster band's slowest count is above the slower band's
    // fastest count.
    for (genvar pair = 0; pair < 15; pair++) begin : gap_compare
        assign gaps[pair] = table_valid && (lower[pair] > upper[pair + 1]);
    end

    assign gap_found   = |gaps;
    assign table_lower = lower[table_index];
    assign table_upper = upper[table_index];

    // -------------------------------------------------------------------------
    // Band step for the rail rule
    // -------------------------------------------------------------------------
    // The step in DAC codes that keeps the frequency across a band change is
    // 255 times the two bands' count difference at the rail's end, over the
    // code span of the band stepped into:
    //   upper rail, into the faster band: 255 (upper[f] - upper[s]) / (upper[f] - lower[f])
    //   lower rail, into the slower band: 255 (lower[f] - lower[s]) / (upper[s] - lower[s])
    // A restoring division gives it 8 cycles after the pair changes, well
    // inside the rail rule's 64-cycle dwell.
    logic [3:0]  slower_band;
    logic [11:0] faster_end;
    logic [11:0] slower_end;
    logic [11:0] span_high;
    logic [11:0] span_low;
    logic [11:0] difference;
    logic [11:0] span;
    logic [19:0] numerator;
    logic        usable;
    logic [4:0]  pair_tag;
    logic [4:0]  divided_tag;
    logic [3:0]  division_bit;
    logic [11:0] remainder;
    logic [11:0] reduced;
    logic [12:0] trial;
    logic [7:0]  quotient;
    logic        dividing;
    logic        divided;
    logic        divided_usable;

    assign slower_band = pair_band + 4'd1;
    assign faster_end  = pair_upper ? upper[pair_band]   : lower[pair_band];
    assign slower_end  = pair_upper ? upper[slower_band] : lower[slower_band];
    assign span_high   = pair_upper ? upper[pair_band]   : upper[slower_band];
    assign span_low    = pair_upper ? lower[pair_band]   : lower[slower_band];
    assign difference  = faster_end - slower_end;
    assign span        = span_high - span_low;
    assign numerator   = {difference, 8'd0} - {8'd0, difference};
    assign usable      = table_valid && !busy && (pair_band != 4'd15) && (range == table_range)
                         && (faster_end > slower_end) && (span_high > span_low);
    assign pair_tag    = {pair_band, pair_upper};
    assign trial       = {remainder, numerator[{2'b00, division_bit[2:0]}]};
    assign reduced     = trial[11:0] - span;

    always_ff @(posedge test_clk or negedge rst_n) begin
        if (!rst_n) begin
            divided_tag    <= '0;
            division_bit   <= '0;
            remainder      <= '0;
            quotient       <= '0;
            dividing       <= 1'b0;
            divided        <= 1'b0;
            divided_usable <= 1'b0;
        end else if (!dividing && (!divided || divided_tag != pair_tag || divided_usable != usable)) begin
            // a quotient of 256 or more is clipped
            divided_tag    <= pair_tag;
            divided_usable <= usable;
            divided        <= 1'b0;
            dividing       <= usable;
            division_bit   <= 4'd7;
            if ({1'b0, numerator[19:8]} >= {1'b0, span}) begin
                remainder <= '0;
                quotient  <= 8'd255;
                dividing  <= 1'b0;
                divided   <= 1'b1;
            end else begin
                remainder <= numerator[19:8];
                quotient  <= '0;
                divided   <= !usable;
            end
        end else if (dividing) begin
            if (divided_tag != pair_tag) begin
                dividing <= 1'b0;
            end else begin
                if (trial >= {1'b0, span}) begin
                    remainder <= reduced;
                    quotient  <= {quotient[6:0], 1'b1};
                end else begin
                    remainder <= trial[11:0];
                    quotient  <= {quotient[6:0], 1'b0};
                end
                division_bit <= division_bit - 4'd1;
                if (division_bit == 4'd0) begin
                    dividing <= 1'b0;
                    divided  <= 1'b1;
                end
            end
        end
    end

    assign table_step       = quotient;
    assign table_step_valid = divided && divided_usable && usable && (divided_tag == pair_tag) && !dividing;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // Every flop of the test and its table holds while the test is idle, its
    // window restart is low and the rail rule's quotient stands, so the gate
    // opens only for a start request, a test in progress and a division. It
    // is open in reset as well, because Verilator starts the reset low and
    // gives its flops no reset edge, only clock edges with the reset low.
    assign running = !rst_n || (phase != IDLE) || start || window_restart || dividing || !divided
                     || (divided_tag != pair_tag) || (divided_usable != usable);

    clock_gate gate (
        .clk    (ref_clk),
        .enable (running),
        .gated  (test_clk)
    );

endmodule
