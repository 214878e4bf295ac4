// =============================================================================
// sequencer.sv         start-up, acquisition, tracking and freeze control
// =============================================================================

module sequencer
    import adamant_pkg::*;
#(
    parameter int BIAS_CYCLES    = 128,
    parameter int ACQUIRE_CYCLES = 512,
    parameter int ATTEMPTS       = 3
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // registers
    input  logic        enable,
    input  logic        restart,
    input  logic        n_written,
    input  logic [4:0]  n,
    input  logic [3:0]  track_step,

    // loss of reference, synchronised
    input  logic        lost,
    output logic        acknowledge,

    // self-test
    input  logic        test_sweep,
    input  logic        test_gate,
    input  logic [7:0]  table_step,
    input  logic        table_step_valid,

    // integral path
    input  logic        sign,
    input  logic [17:0] accumulator,
    output logic        hold,
    output logic        load,
    output logic [7:0]  preset_code,
    output logic [3:0]  step_select,
    output logic [3:0]  run_step_select,
    output logic        run_early,
    output logic [1:0]  gear,

    // counts
    output logic        window_start,
    input  logic        window_done,
    input  logic [7:0]  window_count,
    output logic        search_start,
    output logic        search_abort,
    input  logic        search_window_start,
    input  logic        search_done,
    input  logic [3:0]  search_band,
    output logic [3:0]  pair_band,
    output logic        pair_upper,
    input  logic [7:0]  pair_step,

    // lock detector
    output logic        lock_active,
    output logic        lock_clear,
    output logic        lock_sample,
    input  logic        lock,
    input  logic        lock_judged,
    input  logic        lock_settled,

    // analog controls
    output logic [3:0]  state,
    output logic [3:0]  band,
    output logic [1:0]  range,
    output logic [1:0]  pump_range,
    output logic        park,
    output logic        fb_rst,
    output logic        apply_n,
    output logic        fast,
    output logic        pd_n,
    output logic        mon_rst,
    output logic        out_en,
    output logic        fail,
    output logic [2:0]  fail_cause
);

    // -------------------------------------------------------------------------
    // Encodings and constants
    // -------------------------------------------------------------------------
    localparam logic [2:0]  CAUSE_NONE     = 3'd0;
    localparam logic [2:0]  CAUSE_ATTEMPTS = 3'd1;
    localparam logic [2:0]  CAUSE_REVERSAL = 3'd2;
    localparam logic [2:0]  CAUSE_UNLOCKED = 3'd3;
    localparam logic [2:0]  CAUSE_END_BAND = 3'd4;

    localparam logic [3:0]  STEP_ONE       = 4'd10;
    localparam logic [3:0]  STEP_EIGHTH    = 4'd7;

    // TRACK's run-length gear. A supply step holds the sign for 130 to 200
    // cycles at the reset step, past the lock detector's two 32-cycle
    // windows. 16 alike signs raise the step 8 times and 32 alike 32 times,
    // up to 1 LSB, so the reset step walks 18 LSB in 64 cycles.
    localparam logic [5:0]  GEAR_FIRST_RUN    = 6'd16;
    localparam logic [5:0]  GEAR_SECOND_RUN   = 6'd32;
    localparam logic [4:0]  GEAR_FIRST_SHIFT  = 5'd3;
    localparam logic [4:0]  GEAR_SECOND_SHIFT = 5'd5;

    localparam logic [5:0]  ZONE_CYCLES    = 6'd63;
    localparam logic [2:0]  FINE_REVERSALS = 3'd4;
    localparam logic [1:0]  LAST_ATTEMPT   = 2'(ATTEMPTS - 1);
    localparam logic [9:0]  BIAS_LAST      = 10'(BIAS_CYCLES - 1);
    localparam logic [9:0]  ACQUIRE_LAST   = 10'(ACQUIRE_CYCLES - 1);

    // Range step thresholds on the window's count, which is 64 at N x 50 MHz
    // whatever N is, so the range is chosen for this N. Band 8 at mid code
    // is aimed 3% below the target, since a range's coverage is centred
    // about 4% above it, and the thresholds lie at half steps of 1.22 (the
    // drawn ring's range step). The target then sits far enough inside the
    // range for the ring's drift of up to 24% between -40 and 125 C.
    localparam logic [7:0]  RANGE_DOWN_ONE = 8'd69;
    localparam logic [7:0]  RANGE_UP_ONE   = 8'd57;
    localparam logic [7:0]  RANGE_UP_TWO   = 8'd47;

    // The pump's range legs make up for the loop gain's fall where the ring
    // is slow, so they follow process and temperature and never N: count x N
    // (1280 at 1 GHz) in half steps of 1.25 about 0.96 GHz.
    localparam logic [12:0] PUMP_DOWN_ONE  = 13'd1374;
    localparam logic [12:0] PUMP_UP_ONE    = 13'd1099;
    localparam logic [12:0] PUMP_UP_TWO    = 13'd879;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    logic [3:0]  next_state;
    logic        reenter;
    logic        entry;
    logic [2:0]  next_cause;
    logic [3:0]  resume;
    logic        n_pending;
    logic [9:0]  timer;
    logic [1:0]  realign_count;
    logic        settle;
    logic        counting;
    logic [1:0]  attempts;

    logic        previous_sign;
    logic        sign_valid;
    logic        reversal;
    logic        fine;
    logic [2:0]  fine_reversals;
    logic        acquired;
    logic [9:0]  reversal_sum;
    logic [9:0]  mean_sum;
    logic [7:0]  mean_code;
    logic [1:0]  mean_rounding_unused;

    logic [1:0]  regear;
    logic [2:0]  reversal_wait;
    logic [5:0]  zone_timer;
    logic        zone_was_high;
    logic        history;
    logic        history_up;
    logic        window_after_step;
    logic        gate_first;
    logic        gate_wait;

    logic        running;
    logic [7:0]  accumulator_code;
    logic        saturated;
    logic        in_zone_low;
    logic        in_zone_high;
    logic        zone_due;
    logic        end_band;
    logic        rail_fail;
    logic        rail_step;
    logic [7:0]  band_step;
    logic [8:0]  moved_code;
    logic [7:0]  rail_code;

    logic [1:0]  range_chosen;
    logic [12:0] pump_measure;
    logic [1:0]  pump_chosen;

    logic        gear_counting;
    logic [5:0]  run_length;
    logic [5:0]  run_next;
    logic [4:0]  gear_raised;
    logic [3:0]  gear_step;

    assign accumulator_code     = accumulator[17:10];
    assign saturated    = (accumulator == '0) || (accumulator == '1);
    assign in_zone_low  = accumulator_code < ZONE_LOW;
    assign in_zone_high = accumulator_code > ZONE_HIGH;
    assign running      = !fb_rst && !settle && !park && !lost && !test_gate;

    // -------------------------------------------------------------------------
    // Sign reversals
    // -------------------------------------------------------------------------
    // Signs already in flight when the band moves or the dividers realign say
    // nothing about the new setting, so reversals wait them out.
    assign reversal = running && sign_valid && (sign != previous_sign) && (reversal_wait == 3'd0);

    // ACQUIRE's exit is taken from the registered count of fine reversals:
    // the fourth is counted on its own edge and TRACK is entered on the
    // next. The sign from the falling-edge flop then reaches only flops of
    // its own half cycle, and no longer the state change, the load and the
    // integral path's sum behind them. The sum holds all four codes by then.
    assign acquired = fine_reversals == FINE_REVERSALS;
    assign mean_sum = reversal_sum + 10'd2;
    assign {mean_code, mean_rounding_unused} = mean_sum;

    // -------------------------------------------------------------------------
    // Rail rule
    // -------------------------------------------------------------------------
    // Upper rail: the next faster band (band - 1), with the accumulator moved
    // down by that band's step. Lower rail: the next slower band (band + 1).
    // The step comes from the self-test's band table where it holds the pair
    // at this range, else from the search counts or the band plan.
    assign zone_due  = (state == TRACK) && running && (in_zone_low || in_zone_high)
                       && (zone_timer == ZONE_CYCLES);
    assign end_band  = in_zone_high ? (band == 4'd0) : (band == 4'd15);
    assign pair_band  = in_zone_high ? band - 1'b1 : band;
    assign pair_upper = in_zone_high;

    // Registered to cut the path from the accumulator through the pair's
    // counts into the preset. The zone side has held for ZONE_CYCLES when
    // the step is taken, so last cycle's step is this cycle's.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            band_step <= '0;
        else
            band_step <= table_step_valid ? table_step : pair_step;
    end

    assign rail_fail = zone_due && !end_band && history;
    assign rail_step = zone_due && !end_band && !history;

    assign moved_code = in_zone_high ? {1'b0, accumulator_code} - {1'b0, band_step}
                                     : {1'b0, accumulator_code} + {1'b0, band_step};
    assign rail_code  = !moved_code[8] ? moved_code[7:0] : (in_zone_high ? 8'd0 : 8'd255);

    // -------------------------------------------------------------------------
    // Range step
    // -------------------------------------------------------------------------
    // one move from the default range; two steps down are clipped at range 0
    function automatic logic [1:0] range_step(input logic [12:0] measure, input logic [12:0] down_one,
                                              input logic [12:0] up_one, input logic [12:0] up_two);
        if (measure >= down_one)
            return DEFAULT_RANGE - 2'd1;
        else if (measure < up_two)
            return DEFAULT_RANGE + 2'd2;
        else if (measure < up_one)
            return DEFAULT_RANGE + 2'd1;
        return DEFAULT_RANGE;
    endfunction

    assign pump_measure = window_count * n;
    assign range_chosen = range_step({5'd0, window_count}, {5'd0, RANGE_DOWN_ONE}, {5'd0, RANGE_UP_ONE},
                                     {5'd0, RANGE_UP_TWO});
    assign pump_chosen  = range_step(pump_measure, PUMP_DOWN_ONE, PUMP_UP_ONE, PUMP_UP_TWO);

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------
    always_comb begin
        next_state = state;
        reenter    = 1'b0;
        next_cause = CAUSE_NONE;

        if (!enable) begin
            next_state = BIAS;
            reenter    = state != BIAS;
        end else if (lost && state != BIAS && state != FREEZE && state != FAIL) begin
            next_state = FREEZE;
        end else if (restart && state != BIAS && state != FREEZE) begin
            next_state = RANGE;
            reenter    = 1'b1;
        end else if (n_written && state != BIAS && state != FREEZE) begin
            next_state = RANGE;
            reenter    = 1'b1;
        end else begin
            case (state)
                BIAS:
                    if (timer == BIAS_LAST)
                        next_state = RANGE;
                // a done beside a new window's start is the old window's
                RANGE:
                    if (window_done && counting && !window_start)
                        next_state = SEARCH;
                SEARCH:
                    if (search_done)
                        next_state = ACQUIRE;
                // the fourth fine reversal was counted on the last edge, when
                // the timeout and saturation had been checked before it
                ACQUIRE:
                    if (acquired) begin
                        next_state = TRACK;
                    end else if (running && (saturated || timer == ACQUIRE_LAST)) begin
                        reenter = 1'b1;
                        if (attempts == LAST_ATTEMPT) begin
                            next_state = FAIL;
                            next_cause = CAUSE_ATTEMPTS;
                        end else begin
                            next_state = RANGE;
                        end
                    end
                TRACK:
                    if (rail_fail) begin
                        next_state = FAIL;
                        next_cause = (history_up == in_zone_high) ? CAUSE_UNLOCKED : CAUSE_REVERSAL;
                    end else if (zone_due && end_band && saturated && !lock) begin
                        next_state = FAIL;
                        next_cause = CAUSE_END_BAND;
                    end else if (test_sweep) begin
                        next_state = SELFTEST;
                    end
                SELFTEST:
                    if (!test_sweep)
                        next_state = ACQUIRE;
                // the self-test's closed gate withholds REALIGN; a restart
                // or N written on the leaving edge counts as pending
                FREEZE:
                    if (!lost && !test_gate) begin
                        if (n_pending || restart || n_written || resume == RANGE)
                            next_state = RANGE;
                        else
                            next_state = REALIGN;
                    end
                REALIGN:
                    if (settle)
                        next_state = resume;
                default: ;
            endcase
        end
    end

    assign entry = (next_state != state) || reenter;

    // With the output on, BIAS and RANGE hold the ring's settings for one
    // cycle, so out_en falls a full cycle before they move.
    assign gate_first = entry && out_en && (next_state == BIAS || next_state == RANGE);

    // lock falls on the edge that leaves TRACK
    assign lock_clear = entry && state == TRACK;

    // -------------------------------------------------------------------------
    // Integral path controls
    // -------------------------------------------------------------------------
    // Loads take effect on the same edge as the band they belong to.
    always_comb begin
        load        = 1'b0;
        preset_code = MID_CODE;
        if (entry && (next_state == BIAS || next_state == RANGE)) begin
            load = !gate_first;
        end else if (gate_wait && !entry) begin
            load = 1'b1;
        end else if (entry && next_state == TRACK && state == ACQUIRE) begin
            load        = 1'b1;
            preset_code = mean_code;
        end else if (rail_step) begin
            load        = 1'b1;
            preset_code = rail_code;
        end
    end

    assign hold = !(state == ACQUIRE || state == TRACK) || !running || entry;

    always_comb begin
        if (state == ACQUIRE)
            step_select = fine ? STEP_EIGHTH : STEP_ONE;
        else if (regear == 2'd1)
            step_select = STEP_ONE;
        else if (regear == 2'd2)
            step_select = STEP_EIGHTH;
        else
            step_select = track_step;
    end

    // -------------------------------------------------------------------------
    // Run-length gear
    // -------------------------------------------------------------------------
    // Runs are counted only where TRACK integrates at its own step, so never
    // under the rail rule's gears or on the rail step's load. The sign from
    // the falling-edge flop reaches only the run count and the gear in its
    // half cycle; the integral path takes the gear from their flops.
    assign gear_counting = (state == TRACK) && running && !entry && (regear == 2'd0) && !rail_step;

    always_comb begin
        if (!gear_counting)
            run_next = '0;
        else if (!sign_valid || sign != previous_sign)
            run_next = 6'd1;
        else if (run_length == GEAR_SECOND_RUN)
            run_next = run_length;
        else
            run_next = run_length + 6'd1;
    end

    // never above 1 LSB but for a TRACK step above it, never below the TRACK step
    assign gear_raised = {1'b0, track_step} + ((gear == 2'd2) ? GEAR_SECOND_SHIFT : GEAR_FIRST_SHIFT);
    assign gear_step   = (track_step >= STEP_ONE) ? track_step
                         : (gear_raised > {1'b0, STEP_ONE}) ? STEP_ONE : gear_raised[3:0];

    assign run_step_select = (gear != 2'd0) ? gear_step : step_select;
    assign run_early       = previous_sign;

    assign lock_sample = (state == TRACK) && running;
    assign apply_n     = fb_rst && realign_count == 2'd2;

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= BIAS;
            resume            <= RANGE;
            n_pending         <= 1'b0;
            timer             <= '0;
            realign_count     <= '0;
            settle            <= 1'b0;
            counting          <= 1'b0;
            attempts          <= '0;
            band              <= MID_BAND;
            range             <= DEFAULT_RANGE;
            pump_range        <= DEFAULT_RANGE;
            park              <= 1'b1;
            fb_rst            <= 1'b1;
            fast              <= 1'b1;
            pd_n              <= 1'b0;
            mon_rst           <= 1'b1;
            out_en            <= 1'b0;
            fail              <= 1'b0;
            fail_cause        <= CAUSE_NONE;
            acknowledge       <= 1'b0;
            window_start      <= 1'b0;
            search_start      <= 1'b0;
            search_abort      <= 1'b0;
            lock_active       <= 1'b0;
            previous_sign         <= 1'b0;
            sign_valid        <= 1'b0;
            fine              <= 1'b0;
            fine_reversals    <= '0;
            reversal_sum      <= '0;
            regear            <= '0;
            run_length        <= '0;
            gear              <= '0;
            reversal_wait       <= '0;
            zone_timer        <= '0;
            zone_was_high     <= 1'b0;
            history           <= 1'b0;
            history_up        <= 1'b0;
            window_after_step <= 1'b0;
            gate_wait         <= 1'b0;
        end else begin
            window_start <= 1'b0;
            search_start <= 1'b0;
            search_abort <= 1'b0;

            // Realignment pulse of two cycles. The PFD is still in reset at the
            // edge that releases fb_rst, so the sign of the cycle after it is
            // stale and is skipped.
            settle <= realign_count == 2'd1;
            if (realign_count != 2'd0) begin
                realign_count <= realign_count - 2'd1;
                if (realign_count == 2'd1) begin
                    fb_rst <= 1'b0;
                    if (state == ACQUIRE || state == REALIGN)
                        park <= 1'b0;
                end
            end

            // the gear of the next cycle from the run up to this sign
            run_length <= run_next;
            if (run_next >= GEAR_SECOND_RUN)
                gear <= 2'd2;
            else if (run_next >= GEAR_FIRST_RUN)
                gear <= 2'd1;
            else
                gear <= 2'd0;

            // reversals, kept in every running cycle
            if (running) begin
                previous_sign <= sign;
                sign_valid    <= 1'b1;
                if (reversal_wait != 3'd0)
                    reversal_wait <= reversal_wait - 3'd1;
            end

            if (entry) begin
                state     <= next_state;
                timer     <= '0;
                gate_wait <= gate_first;
                if (next_state != FREEZE)
                    acknowledge <= 1'b0;

                case (next_state)
                    BIAS: begin
                        if (!gate_first) begin
                            pd_n       <= 1'b0;
                            fast       <= 1'b1;
                            band       <= MID_BAND;
                            range      <= DEFAULT_RANGE;
                            pump_range <= DEFAULT_RANGE;
                        end
                        park          <= 1'b1;
                        fb_rst        <= 1'b1;
                        realign_count <= '0;
                        mon_rst       <= 1'b1;
                        attempts      <= '0;
                        fail          <= 1'b0;
                        fail_cause    <= CAUSE_NONE;
                        lock_active   <= 1'b0;
                        search_abort  <= 1'b1;
                        n_pending     <= 1'b0;
                    end

                    RANGE: begin
                        fast          <= 1'b0;
                        mon_rst       <= 1'b0;
                        park          <= 1'b1;
                        fb_rst        <= 1'b1;
                        counting      <= 1'b0;
                        if (gate_first) begin
                            realign_count <= '0;
                        end else begin
                            realign_count <= 2'd2;
                            band          <= MID_BAND;
                            range         <= DEFAULT_RANGE;
                            pump_range    <= DEFAULT_RANGE;
                        end
                        lock_active   <= 1'b0;
                        search_abort  <= 1'b1;
                        n_pending     <= 1'b0;
                        history       <= 1'b0;
                        regear        <= '0;
                        fail          <= 1'b0;
                        if (restart || n_written || n_pending) begin
                            attempts   <= '0;
                            fail_cause <= CAUSE_NONE;
                        end else if (state == ACQUIRE) begin
                            attempts <= attempts + 2'd1;
                        end
                    end

                    SEARCH: begin
                        range        <= range_chosen;
                        pump_range   <= pump_chosen;
                        search_start <= 1'b1;
                    end

                    ACQUIRE: begin
                        if (state == SEARCH)
                            band <= search_band;
                        park           <= 1'b1;
                        fb_rst         <= 1'b1;
                        realign_count  <= 2'd2;
                        sign_valid     <= 1'b0;
                        reversal_wait  <= 3'd4;
                        fine           <= 1'b0;
                        fine_reversals <= '0;
                        reversal_sum   <= '0;
                    end

                    TRACK: begin
                        park        <= 1'b0;
                        lock_active <= 1'b1;
                        zone_timer  <= '0;
                        if (state == ACQUIRE) begin
                            attempts <= '0;
                            regear   <= '0;
                            history  <= 1'b0;
                        end
                    end

                    FREEZE: begin
                        acknowledge  <= !test_gate;
                        park         <= 1'b1;
                        lock_active  <= 1'b0;
                        search_abort <= 1'b1;
                        if (state == ACQUIRE || state == TRACK)
                            resume <= state;
                        else if (state == SELFTEST)
                            resume <= ACQUIRE;
                        else if (state != REALIGN)
                            resume <= RANGE;
                        if (n_written || restart)
                            n_pending <= 1'b1;
                    end

                    REALIGN: begin
                        park          <= 1'b1;
                        fb_rst        <= 1'b1;
                        realign_count <= 2'd2;
                        sign_valid    <= 1'b0;
                    end

                    FAIL: begin
                        park        <= 1'b1;
                        fail        <= 1'b1;
                        fail_cause  <= next_cause;
                        lock_active <= 1'b0;
                    end

                    SELFTEST: begin
                        park        <= 1'b1;
                        lock_active <= 1'b0;
                    end

                    default: ;
                endcase
            end else begin
                if (state == BIAS && !enable)
                    timer <= '0;
                else if (timer != '1)
                    timer <= timer + 10'd1;
                if (n_written || restart)
                    n_pending <= 1'b1;

                // the held cycle's settings, out_en low since the last edge
                gate_wait <= 1'b0;
                if (gate_wait) begin
                    band       <= MID_BAND;
                    range      <= DEFAULT_RANGE;
                    pump_range <= DEFAULT_RANGE;
                    if (state == BIAS)
                        fast <= 1'b1;
                    else
                        realign_count <= 2'd2;
                end

                case (state)
                    BIAS: begin
                        pd_n        <= enable;
                        acknowledge <= lost;
                    end

                    FAIL: begin
                        acknowledge <= lost;
                    end

                    // the acknowledgement waits for the self-test's gate to open
                    FREEZE: begin
                        acknowledge <= !test_gate;
                    end

                    RANGE: begin
                        if (settle && !gate_wait) begin
                            window_start <= 1'b1;
                            counting     <= 1'b1;
                        end
                    end

                    SEARCH: begin
                        band         <= search_band;
                        window_start <= search_window_start;
                    end

                    // the first reversal turns to fine steps; the codes of
                    // the next four are summed for TRACK's preset, which is
                    // entered on the edge after the fourth
                    ACQUIRE: begin
                        if (reversal) begin
                            fine <= 1'b1;
                            if (fine) begin
                                fine_reversals <= fine_reversals + 3'd1;
                                reversal_sum   <= reversal_sum + {2'b00, accumulator_code};
                            end
                        end
                    end

                    TRACK: begin
                        if (reversal && regear != 2'd0)
                            regear <= (regear == 2'd1) ? 2'd2 : 2'd0;

                        // zone dwell, restarted on leaving or crossing over
                        if (running) begin
                            if (!(in_zone_low || in_zone_high) || (in_zone_high != zone_was_high))
                                zone_timer <= '0;
                            else if (zone_timer != ZONE_CYCLES)
                                zone_timer <= zone_timer + 6'd1;
                        end
                        zone_was_high <= in_zone_high;

                        if (rail_step) begin
                            band              <= in_zone_high ? band - 4'd1 : band + 4'd1;
                            history           <= 1'b1;
                            history_up        <= in_zone_high;
                            window_after_step <= 1'b0;
                            regear            <= 2'd1;
                            reversal_wait       <= 3'd4;
                            zone_timer        <= '0;
                        end else if (lock_judged) begin
                            window_after_step <= 1'b1;
                            if (lock && lock_settled && window_after_step)
                                history <= 1'b0;
                        end
                    end

                    default: ;
                endcase
            end

            // Output enable: off wherever the ring leaves the locked setting;
            // FREEZE and REALIGN hold the codes and keep it.
            if (test_sweep || (entry && next_state != TRACK && next_state != FREEZE && next_state != REALIGN))
                out_en <= 1'b0;
            else if (state == TRACK && lock)
                out_en <= 1'b1;
        end
    end

endmodule
