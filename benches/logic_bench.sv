// =============================================================================
// logic_bench.sv       closed-loop cases of pll_logic around the model
// =============================================================================

`timescale 1ns / 1ps

module logic_bench;

    localparam int BIAS    = 0;
    localparam int RANGE   = 1;
    localparam int SEARCH  = 2;
    localparam int ACQUIRE = 3;
    localparam int TRACK   = 4;
    localparam int FREEZE  = 5;
    localparam int REALIGN = 6;
    localparam int FAIL    = 7;

    localparam real REF_HZ = 50e6;

    logic        rst_n = 1'b1;
    logic [3:0]  addr  = 4'd0;
    logic [15:0] wdata = 16'd0;
    logic        we    = 1'b0;
    logic [15:0] rdata;
    logic [7:0]  code;
    logic [3:0]  band;
    logic [1:0]  range;
    logic [1:0]  pump_range;
    logic        park;
    logic        fb_rst;
    logic [2:0]  p;
    logic [2:0]  s;
    logic        fast;
    logic        pd_n;
    logic        out_en;
    logic        mon_rst;
    logic        lock;
    logic        ref_lost;
    logic        fail;
    logic        ref_en;
    logic        ref_gated;
    logic        ref_clk;
    logic        early;
    logic        fb;
    logic        mon;

    pll_logic dut (.*);

    logic_model model (
        .code      (code),
        .band      (band),
        .range     (range),
        .park      (park),
        .fb_rst    (fb_rst),
        .p         (p),
        .s         (s),
        .mon_rst   (mon_rst),
        .ref_en    (ref_en),
        .ref_clk   (ref_clk),
        .ref_gated (ref_gated),
        .early     (early),
        .fb        (fb),
        .mon       (mon)
    );

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------
    int    passed        = 0;
    int    failed        = 0;
    int    case_failed   = 0;
    int    cases_missed  = 0;
    string case_name;
    real   released_ns;
    int    ratio_changes_unheld = 0;

    // -------------------------------------------------------------------------
    // ACQUIRE's exit
    // -------------------------------------------------------------------------
    // The first sign reversal in ACQUIRE turns to fine steps and the next four
    // are counted, each on its own edge; TRACK follows on the next edge,
    // preset to the rounded mean of the codes at those four, and nothing else
    // leaves ACQUIRE for TRACK.
    int    acquire_reversals = 0;
    int    acquire_sum       = 0;
    bit    acquire_due       = 1'b0;
    int    acquire_exits;
    int    acquire_exits_all = 0;
    int    acquire_exit_wrong;
    string acquire_exit_first;

    // the count in flight is the sequencer's, kept across a case's start
    task automatic acquire_reset();
        acquire_exits      = 0;
        acquire_exit_wrong = 0;
        acquire_exit_first = "none";
    endtask

    task automatic acquire_wrong(input string what);
        if (acquire_exit_wrong == 0)
            acquire_exit_first = $sformatf("%s at %0.3f us", what, $realtime / 1000.0);
        acquire_exit_wrong++;
    endtask

    always @(posedge ref_clk) begin : acquire_exit
        int   state_pre;
        logic reversal_pre;
        int   code_pre;
        bit   live_pre;
        bit   live;
        // the sequencer's flops take the edge after this block has read them
        live_pre     = rst_n === 1'b1 && dut.ref_rst_n === 1'b1;
        state_pre    = state();
        reversal_pre = dut.control.reversal;
        code_pre     = int'(dut.accumulator[17:10]);
        #1;
        live = live_pre && rst_n === 1'b1 && dut.ref_rst_n === 1'b1;
        if (live && state_pre == ACQUIRE && state() == TRACK) begin
            acquire_exits++;
            acquire_exits_all++;
            if (!acquire_due)
                acquire_wrong($sformatf("TRACK after %0d reversals", acquire_reversals));
            else if (int'(dut.accumulator[17:10]) != (acquire_sum + 2) / 4
                     || dut.accumulator[9:0] !== 10'd0)
                acquire_wrong($sformatf("preset %0d against %0d", dut.accumulator[17:10], (acquire_sum + 2) / 4));
        end
        if (!live || state_pre != ACQUIRE || state() != ACQUIRE) begin
            acquire_reversals = 0;
            acquire_sum       = 0;
            acquire_due       = 1'b0;
        end else if (acquire_due) begin
            acquire_wrong("ACQUIRE kept an edge past its fourth fine reversal");
            acquire_due = 1'b0;
        end else if (reversal_pre === 1'b1) begin
            acquire_reversals++;
            if (acquire_reversals > 1)
                acquire_sum += code_pre;
            acquire_due = acquire_reversals == 5;
        end
    end

    // -------------------------------------------------------------------------
    // TRACK's run-length gear
    // -------------------------------------------------------------------------
    // Engagements (the gear leaving the TRACK step) and geared cycles, with
    // lock high, in each case and over all of them. The first lock comes
    // while the code still settles from ACQUIRE's preset, so steady lock is
    // watched for STEADY_US from SETTLE_US after it.
    localparam int SETTLE_US = 2;
    localparam int STEADY_US = 10;

    int   gear_engaged;
    int   gear_cycles;
    int   gear_engaged_all = 0;
    int   gear_cases       = 0;
    logic [1:0] gear_before = '0;

    task automatic gear_reset();
        gear_engaged = 0;
        gear_cycles  = 0;
    endtask

    always @(posedge ref_clk) begin
        #1;
        if (rst_n === 1'b1 && dut.ref_rst_n === 1'b1 && lock === 1'b1) begin
            if (dut.gear != 2'd0) begin
                gear_cycles++;
                if (gear_before == 2'd0)
                    gear_engaged++;
            end
        end
        gear_before = dut.gear;
    end

    // -------------------------------------------------------------------------
    // Output enable in every state
    // -------------------------------------------------------------------------
    // high only in TRACK, FREEZE and REALIGN, rising only with lock
    int       output_wrong;
    int       output_wrong_state;
    bit [8:0] output_on_states;
    bit [8:0] output_off_states;
    logic     output_before = 1'b0;

    task automatic output_reset();
        output_wrong       = 0;
        output_wrong_state = -1;
        output_on_states   = '0;
        output_off_states  = '0;
    endtask

    function automatic int state();
        return int'(dut.state);
    endfunction

    task automatic check(input bit condition, input string label);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            case_failed++;
            $display("FAIL %s: %s (t %0.3f us, state %0d, band %0d, code %0d, range %0d)",
                     case_name, label, $realtime / 1000.0, state(), band, code, range);
        end
    endtask

    task automatic case_begin(input string name);
        case_name   = name;
        case_failed = 0;
        output_reset();
        ring_reset();
        acquire_reset();
        gear_reset();
    endtask

    task automatic case_end();
        check(output_wrong == 0,
              $sformatf("out_en only in TRACK, FREEZE and REALIGN and raised only in lock (%0d cycles wrong, first in state %0d)",
                        output_wrong, output_wrong_state));
        ring_end();
        $display("INFO %s gear engaged %0d times in lock, %0d geared cycles", case_name, gear_engaged, gear_cycles);
        gear_engaged_all += gear_engaged;
        if (gear_engaged > 0)
            gear_cases++;
        check(acquire_exit_wrong == 0,
              $sformatf("TRACK entered on the edge after ACQUIRE's fourth fine reversal, preset to their mean (%0d of %0d exits wrong, first %s)",
                        acquire_exit_wrong, acquire_exits, acquire_exit_first));
        if (case_failed == 0) begin
            $display("CASE %s pass", case_name);
        end else begin
            cases_missed++;
            $display("CASE %s miss", case_name);
        end
    endtask

    // output enable after each edge
    always @(posedge ref_clk) begin
        #1;
        if (rst_n === 1'b1 && dut.ref_rst_n === 1'b1) begin
            if (out_en === 1'b1)
                output_on_states[state()] = 1'b1;
            else
                output_off_states[state()] = 1'b1;
            if ((out_en !== 1'b0 && out_en !== 1'b1)
                || (out_en === 1'b1 && state() != TRACK && state() != FREEZE && state() != REALIGN)
                || (out_en === 1'b1 && output_before !== 1'b1 && lock !== 1'b1)) begin
                if (output_wrong == 0)
                    output_wrong_state = state();
                output_wrong++;
            end
        end
        output_before = out_en;
    end

    // -------------------------------------------------------------------------
    // Ring settings behind the output gate, and lock only in TRACK
    // -------------------------------------------------------------------------
    `include "logic_ring_check.svh"

    // p and s may change only while fb_rst holds the counters
    always @(p or s)
        if (rst_n === 1'b1 && fb_rst !== 1'b1) begin
            ratio_changes_unheld++;
            $display("NOTE ratio changed with fb_rst low at %0.3f us", $realtime / 1000.0);
        end

    // -------------------------------------------------------------------------
    // Register port and reset
    // -------------------------------------------------------------------------
    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        addr = address;
        #1;
        value = rdata;
    endtask

    task automatic start(input int ratio, input real ring_scale);
        rst_n = 1'b1;
        #1;
        rst_n = 1'b0;
        model.scale          = ring_scale;
        model.drift          = 0.0;
        model.forced_hz      = 0.0;
        model.gap_band       = 99;
        model.gap_factor     = 1.0;
        model.dac_span       = 0.204;
        model.law_on         = 1'b0;
        model.gain_scale     = 1.0;
        model.ref_on         = 1'b1;
        model.ref_skip       = 0;
        model.early_override = 1'b0;
        #35;
        rst_n = 1'b1;
        released_ns = $realtime;
        if (ratio != 20)
            write_register(4'd0, 16'(ratio));
    endtask

    // -------------------------------------------------------------------------
    // Waits
    // -------------------------------------------------------------------------
    task automatic wait_lock(input real limit_us, output real lock_us);
        real deadline;
        deadline = $realtime + limit_us * 1000.0;
        lock_us  = -1.0;
        while ($realtime < deadline && lock !== 1'b1)
            @(posedge ref_clk);
        if (lock === 1'b1)
            lock_us = ($realtime - released_ns) / 1000.0;
    endtask

    task automatic run_us(input real length_us);
        #(length_us * 1000.0);
    endtask

    // worst |FB - REF| over some reference cycles
    task automatic worst_error(input int cycles, output real worst_ns);
        worst_ns = 0.0;
        repeat (cycles) begin
            @(posedge ref_clk);
            #2;
            if (model.last_error_ns > worst_ns)
                worst_ns = model.last_error_ns;
            if (-model.last_error_ns > worst_ns)
                worst_ns = -model.last_error_ns;
        end
    endtask

    // band whose mid code is nearest the target at the range in use
    function automatic int nearest_band(input real target_hz);
        int  best;
        real best_distance;
        real distance;
        best          = 0;
        best_distance = 1e9;
        for (int candidate = 0; candidate < 16; candidate++) begin
            distance = $ln(model.table_hz(range, candidate, 128.0) / target_hz);
            if (distance < 0.0)
                distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best          = candidate;
            end
        end
        return best;
    endfunction

    // the chosen band may be the second nearest where two counts separate them
    function automatic bit band_acceptable(input int chosen, input real target_hz);
        real chosen_distance;
        real best_distance;
        chosen_distance = $ln(model.table_hz(range, chosen, 128.0) / target_hz);
        best_distance   = $ln(model.table_hz(range, nearest_band(target_hz), 128.0) / target_hz);
        if (chosen_distance < 0.0)
            chosen_distance = -chosen_distance;
        if (best_distance < 0.0)
            best_distance = -best_distance;
        return chosen_distance <= best_distance + 2.0 / 64.0;
    endfunction

    // Band plan: band 8 at mid code aimed at 0.97 of N x 50 MHz in steps of
    // 1.22 from its count at range 1. The pump's range share aims it at
    // 0.96 GHz in steps of 1.25, whatever N is.
    localparam real PLAN_CENTRE    = 0.97;
    localparam real PLAN_STEP      = 1.22;
    localparam real PUMP_CENTRE_HZ = 0.96e9;
    localparam real PUMP_STEP      = 1.25;

    function automatic real plan_steps(input real centre_hz, input real step);
        return -$ln(model.table_hz(1, 8, 128.0) / centre_hz) / $ln(step);
    endfunction

    // range the plan gives; the other one of a pair is taken where the
    // count at range 1 lies within one count of their threshold
    function automatic int nearest_choice(input real centre_hz, input real step);
        real steps;
        steps = plan_steps(centre_hz, step);
        return (steps < -0.5) ? 0 : (steps >= 1.5) ? 3 : (steps >= 0.5) ? 2 : 1;
    endfunction

    function automatic bit choice_acceptable(input int chosen, input real centre_hz, input real step);
        real steps;
        real margin;
        real one_count;
        steps     = plan_steps(centre_hz, step) + 1.0;
        margin    = steps - $floor(steps) - 0.5;
        one_count = $ln(1.0 + real'(4 * p + s) / (model.table_hz(1, 8, 128.0) * 1.28e-6)) / $ln(step);
        if (chosen == nearest_choice(centre_hz, step))
            return 1'b1;
        return (margin > -one_count && margin < one_count)
               && (chosen == int'($floor(steps)) || chosen == int'($floor(steps)) + 1);
    endfunction

    function automatic real plan_centre_hz();
        return PLAN_CENTRE * real'(4 * p + s) * REF_HZ;
    endfunction

    function automatic int nearest_range();
        return nearest_choice(plan_centre_hz(), PLAN_STEP);
    endfunction

    function automatic bit range_acceptable(input int chosen);
        return choice_acceptable(chosen, plan_centre_hz(), PLAN_STEP);
    endfunction

    // -------------------------------------------------------------------------
    // Cold lock (R1)
    // -------------------------------------------------------------------------
    task automatic cold_lock(input int ratio, input int percent);
        cold_lock_named($sformatf("cold_lock_n%0d_ring%s%0d", ratio, percent < 0 ? "m" : "p",
                                  percent < 0 ? -percent : percent), ratio, 1.0 + percent / 100.0);
    endtask

    task automatic cold_lock_named(input string name, input int ratio, input real ring_scale);
        real lock_us;
        real worst_ns;
        real target_hz;
        int  settled_engaged;
        case_begin(name);
        target_hz = ratio * REF_HZ;
        start(ratio, ring_scale);
        wait_lock(30.0, lock_us);
        check(lock_us > 0.0 && lock_us <= 20.0, $sformatf("lock flag within 20 us (%0.2f us)", lock_us));
        check(state() == TRACK && fail == 1'b0, "in TRACK without FAIL");
        check(4 * p + s == ratio, "ratio applied");
        check(range_acceptable(range), $sformatf("range %0d against nearest %0d", range, nearest_range()));
        check(choice_acceptable(pump_range, PUMP_CENTRE_HZ, PUMP_STEP),
              $sformatf("pump range %0d against nearest %0d", pump_range,
                        nearest_choice(PUMP_CENTRE_HZ, PUMP_STEP)));
        check(band_acceptable(band, target_hz),
              $sformatf("band %0d against nearest %0d", band, nearest_band(target_hz)));
        worst_error(16, worst_ns);
        check(worst_ns < 0.1, $sformatf("edge error %0.1f ps over 16 cycles after lock", worst_ns * 1000.0));
        check(out_en === 1'b1, "output enabled once locked");
        run_us(SETTLE_US);
        settled_engaged = gear_engaged;
        run_us(STEADY_US);
        check(gear_engaged == settled_engaged,
              $sformatf("gear not engaged in %0d us of steady lock (%0d times)", STEADY_US,
                        gear_engaged - settled_engaged));
        $display("INFO %s lock_us %0.2f range %0d band %0d code %0d edge_ps %0.1f settling_gear %0d", case_name,
                 lock_us, range, band, code, worst_ns * 1000.0, settled_engaged);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Watch while locked
    // -------------------------------------------------------------------------
    bit  watching    = 1'b0;
    int  lock_drops  = 0;
    int  steps_up    = 0;
    int  steps_down  = 0;
    real watch_error = 0.0;
    real first_step_ns;

    task automatic watch_start();
        lock_drops    = 0;
        steps_up      = 0;
        steps_down    = 0;
        watch_error   = 0.0;
        first_step_ns = -1.0;
        watching      = 1'b1;
    endtask

    always @(negedge lock)
        if (watching)
            lock_drops++;

    always @(band)
        if (watching && state() == TRACK && first_step_ns < 0.0)
            first_step_ns = $realtime;

    // steps_up counts steps to a faster band (band - 1)
    logic [3:0] band_before;
    always @(posedge ref_clk) begin
        if (watching && band != band_before && state() == TRACK) begin
            if (band < band_before)
                steps_up++;
            else
                steps_down++;
        end
        band_before <= band;
    end

    always @(posedge ref_clk)
        if (watching) begin
            #2;
            if (model.last_error_ns > watch_error)
                watch_error = model.last_error_ns;
            if (-model.last_error_ns > watch_error)
                watch_error = -model.last_error_ns;
        end

    task automatic ramp(input real to, input real length_us);
        real from;
        int  steps;
        from  = model.drift;
        steps = int'(length_us * 10.0);
        for (int step = 1; step <= steps; step++) begin
            #100;
            model.drift = from + (to - from) * step / steps;
        end
    endtask

    // drift at a rate in percent a microsecond until the band moves, or until a time limit
    task automatic drift_until_step(input real rate_pct_per_us, input real limit_us, output bit stepped);
        logic [3:0] start_band;
        real        deadline;
        start_band = band;
        deadline   = $realtime + limit_us * 1000.0;
        stepped    = 1'b0;
        while ($realtime < deadline && !stepped && fail !== 1'b1) begin
            #100;
            model.drift = model.drift + rate_pct_per_us / 1000.0;
            stepped = band != start_band;
        end
    endtask

    // drift until the accumulator sits in a rail zone
    task automatic drift_into_zone(input real rate_pct_per_us, input real limit_us);
        real deadline;
        deadline = $realtime + limit_us * 1000.0;
        while ($realtime < deadline && code > 8'd6 && code < 8'd250) begin
            #100;
            model.drift = model.drift + rate_pct_per_us / 1000.0;
        end
    endtask

    // -------------------------------------------------------------------------
    // BIAS (case 4)
    // -------------------------------------------------------------------------
    task automatic bias_case();
        int  cycles;
        bit  held;
        case_begin("bias_128_cycles");
        start(20, 1.0);
        cycles = 0;
        held   = 1'b1;
        // the logic leaves reset two edges after rst_n, through its synchroniser
        repeat (3) @(posedge ref_clk);
        #1;
        check(pd_n && state() == BIAS, "bias enabled within three edges of reset release");
        while (state() == BIAS && cycles < 1000) begin
            held = held && fast && pd_n && park && fb_rst && mon_rst && code == 8'd128 && band == 4'd8;
            @(posedge ref_clk);
            #1;
            cycles++;
        end
        check(cycles >= 127 && cycles <= 129, $sformatf("BIAS lasts 128 cycles (%0d)", cycles));
        check(held, "fast, pd_n, park, fb_rst and mon_rst high and DAC at 128 in BIAS");
        $display("INFO %s %0d cycles in BIAS with the bias enabled", case_name, cycles);
        check(!fast && pd_n && park && state() == RANGE, "RANGE with the bypass off and the pump parked");
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Temperature ramp (R3, case 1)
    // -------------------------------------------------------------------------
    // -40 to 125 C and back at the fixed-code drift budget of 0.05%/C, at
    // 0.015% a microsecond, with the ring faster or slower when hot.
    task automatic temperature_case(input bit faster_hot);
        real lock_us;
        case_begin($sformatf("temperature_ramp_%s_hot", faster_hot ? "faster" : "slower"));
        start(20, 1.0e9 / model.table_hz(2, 8, 150.0) * model.scale);
        wait_lock(30.0, lock_us);
        check(lock_us > 0.0, "locked before the ramp");
        run_us(2.0);
        watch_start();
        ramp(faster_hot ? 0.0825 : -0.0825, 550.0);
        ramp(0.0, 550.0);
        run_us(2.0);
        watching = 1'b0;
        check(lock_drops == 0 && lock === 1'b1, $sformatf("lock held through the ramp (%0d drops)", lock_drops));
        check(fail == 1'b0 && state() == TRACK, "TRACK without FAIL after the ramp");
        check(watch_error < 0.5, $sformatf("edge error within 500 ps (%0.1f ps)", watch_error * 1000.0));
        $display("INFO %s band steps faster %0d slower %0d, worst edge error %0.1f ps, band %0d code %0d",
                 case_name, steps_up, steps_down, watch_error * 1000.0, band, code);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Temperature across -40 to 125 C at the ring bench's laws
    // -------------------------------------------------------------------------
    `include "logic_ring_laws.svh"

    localparam real HEAT_RAMP_US = 1000.0;

    // the law a share of the way from -40 C (0) to 125 C (1), log-linear in f0
    task automatic set_heat(input int condition, input real heat);
        for (int at_range = 0; at_range < 4; at_range++)
            model.law_f0[at_range] = law_f0(condition, 0, at_range)
                                     * ((law_f0(condition, 1, at_range) / law_f0(condition, 0, at_range)) ** heat);
        model.law_band_c  = (1.0 - heat) * law_band_c(condition, 0) + heat * law_band_c(condition, 1);
        model.law_span    = (1.0 - heat) * law_span(condition, 0) + heat * law_span(condition, 1);
        model.law_slope   = (1.0 - heat) * law_slope(condition, 0) + heat * law_slope(condition, 1);
        model.law_delay_s = (1.0 - heat) * law_delay_s(condition, 0) + heat * law_delay_s(condition, 1);
        model.law_on      = 1'b1;
    endtask

    int fail_entries = 0;

    always @(posedge fail)
        if (watching)
            fail_entries++;

    // Locked at one end, the die moves to the other over a millisecond.
    task automatic heat_case(input int condition, input int ratio, input bit from_hot);
        real lock_us;
        int  locked_range;
        case_begin($sformatf("temperature_%s_n%0d_%s", law_name(condition), ratio,
                             from_hot ? "hot_to_cold" : "cold_to_hot"));
        start(ratio, 1.0);
        set_heat(condition, from_hot ? 1.0 : 0.0);
        wait_lock(30.0, lock_us);
        check(lock_us > 0.0, "locked at the first end");
        locked_range = range;
        run_us(2.0);
        watch_start();
        fail_entries = 0;
        for (int step = 1; step <= int'(HEAT_RAMP_US * 10.0); step++) begin
            #100;
            set_heat(condition, from_hot ? 1.0 - step / (HEAT_RAMP_US * 10.0) : step / (HEAT_RAMP_US * 10.0));
        end
        run_us(2.0);
        watching = 1'b0;
        check(lock_drops == 0 && lock === 1'b1, $sformatf("lock held across the range (%0d drops)", lock_drops));
        check(fail_entries == 0 && fail == 1'b0 && state() == TRACK,
              $sformatf("TRACK without FAIL (%0d entries)", fail_entries));
        $display("INFO %s range %0d band steps faster %0d slower %0d, worst edge error %0.1f ps, band %0d code %0d",
                 case_name, locked_range, steps_up, steps_down, watch_error * 1000.0, band, code);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Rails (R3, case 1)
    // -------------------------------------------------------------------------
    // A drift drives the code to one rail and then to the other. The upper
    // rail steps to band - 1 and the lower to band + 1; at bands 0 and 15 the
    // rail with no band beyond it must not step. The second rail is reached
    // after lock has been regained, so its reversal is not a failure.
    task automatic rail_case(input int ratio, input real ring_scale, input int expected_band,
                             input bit upper_first);
        real lock_us;
        bit  stepped;
        int  first_band;
        int  second_band;
        bit  end_band;
        case_begin($sformatf("rail_band%0d_%s_first", expected_band, upper_first ? "upper" : "lower"));
        start(ratio, ring_scale);
        wait_lock(30.0, lock_us);
        check(lock_us > 0.0 && band == expected_band,
              $sformatf("locked in band %0d (band %0d)", expected_band, band));
        write_register(4'd1, 16'd7);
        run_us(2.0);
        watch_start();

        first_band  = upper_first ? expected_band - 1 : expected_band + 1;
        second_band = expected_band;
        end_band    = first_band < 0 || first_band > 15;
        if (end_band) begin
            drift_into_zone(upper_first ? -0.1 : 0.1, 150.0);
            run_us(5.0);
            check(band == expected_band && state() == TRACK && !fail,
                  "no step past the end band, TRACK kept");
            first_band  = expected_band;
            second_band = upper_first ? expected_band + 1 : expected_band - 1;
        end else begin
            drift_until_step(upper_first ? -0.1 : 0.1, 150.0, stepped);
            check(band == first_band, $sformatf("%s rail steps to band %0d (band %0d)",
                  upper_first ? "upper" : "lower", first_band, band));
        end
        run_us(3.0);

        drift_until_step(upper_first ? 0.1 : -0.1, 250.0, stepped);
        check(band == second_band, $sformatf("other rail steps to band %0d (band %0d)", second_band, band));
        run_us(3.0);
        watching = 1'b0;
        check(fail == 1'b0 && state() == TRACK, "TRACK without FAIL after the reversal");
        check(lock_drops == 0 && lock === 1'b1, $sformatf("lock flag kept through the steps (%0d drops)", lock_drops));
        check(watch_error < 1.0, $sformatf("edge error within 1 ns (%0.1f ps)", watch_error * 1000.0));
        $display("INFO %s worst edge error %0.1f ps, band %0d code %0d", case_name, watch_error * 1000.0,
                 band, code);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Neighbour trial (R8, R10)
    // -------------------------------------------------------------------------
    // A 14% DAC span and a 12.7% step from band 8 to band 9, with the target
    // 9.5% below band 8 at mid code and 2% above band 9. A one-sided search
    // stops at band 8, out of the DAC's reach; the neighbour trial takes band 9.
    // The range step keeps band 8 at mid code within 9% above and 11% below
    // the target except at range 0 or 3, so the case runs at range 0 with a
    // ring too fast for range 1 at 0.9 GHz.
    task automatic neighbour_case();
        real lock_us;
        real ring_scale;
        real target_hz;
        case_begin("neighbour_trial_target_9pct_below");
        target_hz        = 18 * REF_HZ;
        model.scale      = 1.0;
        model.dac_span   = 0.14;
        model.gap_band   = 9;
        model.gap_factor = 0.923;
        ring_scale = target_hz / (1.02 * model.table_hz(0, 9, 128.0));
        start(18, ring_scale);
        model.dac_span   = 0.14;
        model.gap_band   = 9;
        model.gap_factor = 0.923;
        wait_lock(30.0, lock_us);
        check(lock === 1'b1 && lock_us <= 20.0, $sformatf("lock within 20 us (%0.2f us)", lock_us));
        check(range == 2'd0 && band == 4'd9, $sformatf("band 9 at range 0 (band %0d, range %0d)", band, range));
        check(code >= 8'd40 && code <= 8'd215, $sformatf("code %0d away from the rails", code));
        $display("INFO %s target %0.2f%% below band 8 at mid code, lock %0.2f us, code %0d", case_name,
                 100.0 * (1.0 - target_hz / model.table_hz(0, 8, 128.0)), lock_us, code);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Calibrations that cannot succeed (R4, case 3)
    // -------------------------------------------------------------------------
    task automatic read_cause(output int cause);
        logic [15:0] status;
        read_register(4'd3, status);
        cause = int'(status[9:7]);
    endtask

    // a gap opens below band 7 and the drift pushes the loop into it
    task automatic gap_case();
        real lock_us;
        bit  stepped;
        real fail_ns;
        int  cause;
        case_begin("gap_at_target_fails");
        start(21, 1.0);
        wait_lock(30.0, lock_us);
        check(lock_us > 0.0 && band == 4'd7, $sformatf("locked in band 7 (band %0d)", band));
        write_register(4'd1, 16'd7);
        model.gap_band   = 8;
        model.gap_factor = 0.75;
        watch_start();
        drift_until_step(0.2, 150.0, stepped);
        check(stepped && band == 4'd8, "lower rail steps into the gap");
        fail_ns = $realtime;
        while (fail !== 1'b1 && $realtime < fail_ns + 30000.0)
            @(posedge ref_clk);
        watching = 1'b0;
        read_cause(cause);
        check(fail === 1'b1 && $realtime - first_step_ns <= 15000.0,
              $sformatf("FAIL within 15 us of the first band step (%0.2f us)",
                        ($realtime - first_step_ns) / 1000.0));
        check(cause == 2, $sformatf("fail cause 2, rail rule reversal (%0d)", cause));
        check(park && !lock && state() == FAIL, "FAIL parks the pump and drops lock");
        check(out_en === 1'b0, "out_en low in FAIL after lock");
        $display("INFO %s FAIL %0.2f us after the first band step, cause %0d", case_name,
                 ($realtime - first_step_ns) / 1000.0, cause);
        case_end();
    endtask

    task automatic out_of_reach_case(input string name, input int ratio, input real ring_scale);
        real lock_us;
        int  cause;
        case_begin(name);
        start(ratio, ring_scale);
        lock_us = -1.0;
        while (fail !== 1'b1 && $realtime - released_ns < 60000.0) begin
            @(posedge ref_clk);
            if (lock === 1'b1)
                lock_us = ($realtime - released_ns) / 1000.0;
        end
        check(lock_us < 0.0, "never locks");
        check(fail === 1'b1, $sformatf("FAIL within 60 us (%0.1f us)", ($realtime - released_ns) / 1000.0));
        read_cause(cause);
        check(cause == 1, $sformatf("fail cause 1, acquisition attempts spent (%0d)", cause));
        $display("INFO %s FAIL %0.1f us after reset, range %0d band %0d code %0d", case_name,
                 ($realtime - released_ns) / 1000.0, range, band, code);

        // a restart with the ring back in reach locks again
        model.scale = 1.0;
        write_register(4'd2, 16'h0003);
        released_ns = $realtime;
        wait_lock(30.0, lock_us);
        check(lock === 1'b1 && !fail && lock_us <= 20.0,
              $sformatf("restart after FAIL locks within 20 us (%0.2f us)", lock_us));
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Reference dropout (R5, case 2)
    // -------------------------------------------------------------------------
    int reference_band;
    real last_fb_ns = 0.0;

    always @(posedge fb)
        last_fb_ns = $realtime;
    int reference_bands[25];

    task automatic wait_state(input int wanted, input real limit_us);
        real deadline;
        deadline = $realtime + limit_us * 1000.0;
        while (state() != wanted && $realtime < deadline)
            @(posedge ref_clk);
    endtask

    task automatic wait_trial(input int trial);
        int seen;
        wait_state(SEARCH, 30.0);
        seen = 0;
        while (seen < trial && state() == SEARCH) begin
            @(posedge ref_clk);
            if (dut.window_start)
                seen++;
        end
        repeat (30) @(posedge ref_clk);
    endtask

    task automatic dropout_case(input string where, input int trial, input int ratio = 20);
        real         lock_us;
        real         worst_ns;
        real         back_ns;
        logic [7:0]  held_code;
        logic [3:0]  held_band;
        logic [15:0] status;
        bit          detected;
        int          left_state;
        int          edges_at_stop;
        int          trip_edges;
        if (ratio == 20)
            case_begin($sformatf("dropout_%s", where));
        else
            case_begin($sformatf("dropout_%s_n%0d", where, ratio));
        start(ratio, 1.0);
        if (where == "bias")
            run_us(1.0);
        else if (where == "range")
            begin wait_state(RANGE, 10.0); repeat (20) @(posedge ref_clk); end
        else if (where == "acquire")
            begin wait_state(ACQUIRE, 30.0); repeat (40) @(posedge ref_clk); end
        else if (where == "track")
            begin wait_lock(30.0, lock_us); run_us(2.0); end
        else
            wait_trial(trial);
        left_state = state();

        @(negedge ref_clk);
        model.ref_on = 1'b0;
        // counted from the last REF edge, which an FB edge may follow before the stop
        edges_at_stop = model.fb_edges - ((last_fb_ns > model.last_ref_ns) ? 1 : 0);
        if (where == "track") begin
            fork
                begin
                    @(posedge ref_lost);
                    #0.01;
                    trip_edges = model.fb_edges - edges_at_stop;
                    check(lock === 1'b0 && park === 1'b1, "lock low and pump parked as the flag rises");
                end
                #500;
            join_any
            disable fork;
            check(trip_edges >= 8 && trip_edges <= 9,
                  $sformatf("flag on the 8th or 9th FB edge without REF (%0d)", trip_edges));
        end
        #500;
        held_code = code;
        held_band = band;
        detected  = ref_lost === 1'b1 && park === 1'b1 && lock === 1'b0;
        if (where != "bias")
            check(detected, "ref_lost, park and lock low within 0.5 us of the last REF edge");
        run_us(9.5);
        check(code == held_code && band == held_band, "band and code held through the dropout");
        model.ref_on = 1'b1;
        back_ns = $realtime;

        wait_lock(40.0, lock_us);
        check(lock === 1'b1 && ($realtime - back_ns) <= 20000.0,
              $sformatf("lock within 20 us of the return (%0.2f us)", ($realtime - back_ns) / 1000.0));
        check(band == reference_bands[ratio], $sformatf("band %0d as without the dropout (%0d)",
                                                        reference_bands[ratio], band));
        if (ratio != 20) begin
            // REALIGN's release reloads the swallow count: S cycles by 5 first
            check(model.release_fives == int'(s) && 4 * p + s == ratio,
                  $sformatf("first period after REALIGN with %0d cycles by 5 (%0d)", ratio % 4, model.release_fives));
            worst_error(16, worst_ns);
            check(worst_ns < 0.1, $sformatf("edge error %0.1f ps over 16 cycles after relock", worst_ns * 1000.0));
        end
        if (where == "track" && ratio == 20) begin
            read_register(4'd3, status);
            check(status[5] == 1'b1, "ref_lost status sticky after the return");
            write_register(4'd2, 16'h0005);
            @(negedge ref_clk);
            read_register(4'd3, status);
            check(status[5] == 1'b0 && ref_lost == 1'b0, $sformatf("acknowledgement clears the status (%b, flag %b)",
                                                                  status[5], ref_lost));
        end
        $display("INFO %s left state %0d, lock %0.2f us after the return, band %0d code %0d", case_name,
                 left_state, ($realtime - back_ns) / 1000.0, band, code);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Enable and the ACQUIRE timeout (case 3)
    // -------------------------------------------------------------------------
    task automatic enable_case();
        real lock_us;
        case_begin("enable_low_holds_bias");
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        write_register(4'd2, 16'h0000);
        repeat (3) @(posedge ref_clk);
        #1;
        check(state() == BIAS && !pd_n && fast && park && !lock, "enable low holds BIAS with the bias off");
        run_us(5.0);
        check(state() == BIAS && !pd_n, "BIAS held while enable is low");
        write_register(4'd2, 16'h0001);
        released_ns = $realtime;
        wait_lock(30.0, lock_us);
        check(lock === 1'b1 && lock_us <= 20.0, $sformatf("locks after enable within 20 us (%0.2f us)", lock_us));
        case_end();
    endtask

    // signs that reverse only every 150 cycles keep ACQUIRE from its exit
    task automatic acquire_timeout_case();
        real lock_us;
        int  cycles;
        case_begin("acquire_timeout_reruns_search");
        start(20, 1.0);
        wait_state(ACQUIRE, 30.0);
        model.early_override = 1'b1;
        model.early_forced   = 1'b1;
        cycles = 0;
        while (state() == ACQUIRE && cycles < 2000) begin
            @(posedge ref_clk);
            cycles++;
            if (cycles % 150 == 20)
                model.early_forced = !model.early_forced;
        end
        #1;
        check(state() == RANGE && cycles >= 500 && cycles <= 520,
              $sformatf("ACQUIRE ends in RANGE after its 512-cycle timeout (%0d cycles)", cycles));
        model.early_override = 1'b0;
        released_ns = $realtime;
        wait_lock(30.0, lock_us);
        check(lock === 1'b1 && band == reference_band && lock_us <= 20.0,
              $sformatf("second attempt locks in band %0d within 20 us (%0.2f us)", reference_band, lock_us));
        case_end();
    endtask

    // a second dropout that begins as REALIGN starts, with fb_rst high
    task automatic dropout_realign_case();
        real lock_us;
        real back_ns;
        case_begin("dropout_realign");
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        run_us(2.0);
        @(negedge ref_clk);
        model.ref_on = 1'b0;
        run_us(10.0);
        model.ref_on = 1'b1;
        wait_state(REALIGN, 2.0);
        check(state() == REALIGN, "REALIGN after the first dropout");
        @(negedge ref_clk);
        model.ref_on = 1'b0;
        run_us(10.0);
        check(fb_rst === 1'b1 && lock === 1'b0, "dividers held and lock low through the second dropout");
        model.ref_on = 1'b1;
        back_ns = $realtime;
        wait_lock(30.0, lock_us);
        check(lock === 1'b1 && ($realtime - back_ns) <= 20000.0 && band == reference_band,
              $sformatf("lock in band %0d within 20 us of the return (%0.2f us, band %0d)", reference_band,
                        ($realtime - back_ns) / 1000.0, band));
        case_end();
    endtask

    // FAIL acknowledges the flag and stays in FAIL until restarted
    task automatic dropout_fail_case();
        int  cause;
        real lock_us;
        case_begin("dropout_fail");
        start(24, 0.55);
        while (fail !== 1'b1 && $realtime - released_ns < 60000.0)
            @(posedge ref_clk);
        @(negedge ref_clk);
        model.ref_on = 1'b0;
        run_us(10.0);
        check(ref_lost === 1'b1 && park === 1'b1, "flag raised and pump parked in FAIL");
        model.ref_on = 1'b1;
        run_us(2.0);
        read_cause(cause);
        check(fail === 1'b1 && state() == FAIL && cause == 1 && ref_lost === 1'b0,
              $sformatf("FAIL kept with cause 1 and the flag acknowledged (cause %0d)", cause));
        model.scale = 1.0;
        write_register(4'd2, 16'h0003);
        released_ns = $realtime;
        wait_lock(30.0, lock_us);
        check(lock === 1'b1 && lock_us <= 20.0, $sformatf("restart locks within 20 us (%0.2f us)", lock_us));
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Missing reference cycles during the search (case 3)
    // -------------------------------------------------------------------------
    int  range_entries = 0;
    int  lost_count    = 0;
    always @(posedge ref_lost)
        lost_count++;

    always @(posedge ref_clk)
        if (dut.state == 4'(RANGE) && dut.control.timer == 10'd0)
            range_entries++;

    task automatic missing_cycles_case();
        real lock_us;
        bit  lost_seen;
        case_begin("missing_ref_cycles_in_search");
        start(20, 1.0);
        range_entries = 0;
        lost_count    = 0;
        for (int trial = 3; trial <= 5; trial++) begin
            wait_trial(trial);
            model.ref_skip = 4;
        end
        wait_lock(60.0, lock_us);
        lost_seen = lost_count != 0;
        check(lock === 1'b1, $sformatf("locks after the disturbed search (%0.2f us)", lock_us));
        check(!lost_seen && !fail, "no loss of reference and no FAIL");
        check(band_acceptable(band, 20 * REF_HZ), $sformatf("band %0d against nearest %0d", band,
                                                           nearest_band(20 * REF_HZ)));
        $display("INFO %s RANGE runs %0d, lock %0.2f us, band %0d code %0d", case_name, range_entries,
                 lock_us, band, code);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // N register (finding 4, R12)
    // -------------------------------------------------------------------------
    task automatic n_write_case();
        real         lock_us;
        real         written_ns;
        int          unheld_before;
        case_begin("n_write_in_track");
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        unheld_before = ratio_changes_unheld;
        write_register(4'd0, 16'd22);
        written_ns = $realtime;
        repeat (2) @(posedge ref_clk);
        #1;
        check(state() == RANGE && fb_rst, "write of N in TRACK re-runs RANGE under fb_rst");
        check(out_en === 1'b0, "out_en falls on leaving TRACK");
        released_ns = written_ns;
        wait_lock(30.0, lock_us);
        repeat (2) @(posedge ref_clk);
        #2;
        check(output_off_states[RANGE] && output_off_states[SEARCH] && output_off_states[ACQUIRE]
              && !output_on_states[RANGE] && !output_on_states[SEARCH] && !output_on_states[ACQUIRE],
              $sformatf("out_en low in RANGE, SEARCH and ACQUIRE (on in %b, off in %b)", output_on_states,
                        output_off_states));
        check(out_en === 1'b1, "out_en high again in lock");
        check(lock === 1'b1 && lock_us <= 20.0, $sformatf("lock at the new N within 20 us (%0.2f us)", lock_us));
        check(p == 3'd5 && s == 3'd2, "P 5 S 2 for N 22");
        check(ratio_changes_unheld == unheld_before, "p and s changed only while fb_rst was high");
        check(band_acceptable(band, 22 * REF_HZ), $sformatf("band %0d against nearest %0d", band,
                                                           nearest_band(22 * REF_HZ)));
        case_end();
    endtask

    task automatic n_refused_case();
        real         lock_us;
        logic [15:0] value;
        int          refused_values[2] = '{15, 25};
        case_begin("n_refused_and_every_n");
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        foreach (refused_values[index]) begin
            write_register(4'd0, 16'(refused_values[index]));
            repeat (3) @(posedge ref_clk);
            read_register(4'd3, value);
            check(value[10] == 1'b1, $sformatf("N %0d flagged as refused", refused_values[index]));
            read_register(4'd0, value);
            check(value == 16'd20 && p == 3'd5 && s == 3'd0, $sformatf("N %0d leaves N 20", refused_values[index]));
            check(state() == TRACK && lock === 1'b1, $sformatf("N %0d leaves the loop locked", refused_values[index]));
        end
        for (int ratio = 16; ratio <= 24; ratio++) begin
            write_register(4'd0, 16'(ratio));
            released_ns = $realtime;
            repeat (3) @(posedge ref_clk);
            wait_lock(30.0, lock_us);
            read_register(4'd3, value);
            check(value[10] == 1'b0, $sformatf("N %0d accepted", ratio));
            read_register(4'd0, value);
            check(value == 16'(ratio) && 4 * p + s == ratio && p == ratio / 4 && s == ratio % 4,
                  $sformatf("N %0d gives P %0d S %0d", ratio, ratio / 4, ratio % 4));
            check(lock === 1'b1 && lock_us <= 20.0, $sformatf("N %0d locks within 20 us (%0.2f us)", ratio, lock_us));
        end
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // An event at every phase of a count window (review G3)
    // -------------------------------------------------------------------------
    // From N 20, a write of N 24, a restart or a dropout at each of 72 cycles
    // into RANGE or SEARCH. A count from before the event must not end the
    // next RANGE.
    localparam int PHASES       = 72;
    localparam int RANGE_CYCLES = 71;

    // to 1 ns after the edge that enters a state
    task automatic enter_state(input int wanted);
        int guard;
        guard = 0;
        do begin
            @(posedge ref_clk);
            #1;
            guard++;
        end while (!(state() == wanted && dut.control.timer == 10'd0) && guard < 5000);
    endtask

    // RANGE runs and those of them that retry from ACQUIRE; the lock flag
    // outlasts TRACK by an edge, so lock counts once it has been low
    task automatic relock_runs(input real limit_us, output real lock_us, output int runs, output int retries,
                               output int shortest);
        real deadline;
        bit  was_low;
        int  previous;
        int  length;
        deadline = $realtime + limit_us * 1000.0;
        runs     = 0;
        retries  = 0;
        shortest = 1000;
        length   = -1;
        lock_us  = -1.0;
        was_low  = lock !== 1'b1;
        previous   = state();
        while ($realtime < deadline && !(was_low && lock === 1'b1)) begin
            @(posedge ref_clk);
            #1;
            if (state() == RANGE && dut.control.timer == 10'd0) begin
                runs++;
                length = 0;
                if (previous == ACQUIRE)
                    retries++;
            end
            if (state() == RANGE && length >= 0)
                length++;
            if (state() == SEARCH && previous == RANGE && length >= 0 && length < shortest)
                shortest = length;
            previous  = state();
            was_low = was_low || lock !== 1'b1;
        end
        if (was_low && lock === 1'b1)
            lock_us = ($realtime - released_ns) / 1000.0;
    endtask

    task automatic window_phase_case(input string kind, input int where);
        int    lengths;
        real   lock_us;
        real   fastest_us;
        real   slowest_us;
        int    runs;
        int    retries;
        int    shortest;
        int    shortest_all;
        int    ratio;
        string missed;
        if (where == RANGE)
            case_begin($sformatf("window_phase_%s_range", kind));
        else
            case_begin($sformatf("window_phase_%s_search", kind));
        ratio = kind == "n_write" ? 24 : 20;
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        fastest_us = 1e9;
        slowest_us = 0.0;
        missed       = " none";
        shortest_all = 1000;
        // The FB domain's round trip of the loss flag takes 8 or 9 REF
        // cycles by FB's phase at the return, so dropouts of three lengths
        // a REF cycle apart reach every window cycle.
        lengths = kind == "dropout" ? 3 : 1;
        for (int trial = 0; trial < lengths * PHASES; trial++) begin
            int    phase;
            string at;
            phase = trial % PHASES;
            if (kind == "dropout")
                at = $sformatf("phase %0d, %0.2f us dropout", phase, 2.0 + 0.02 * (trial / PHASES));
            else
                at = $sformatf("phase %0d", phase);
            write_register(4'd0, 16'd20);
            enter_state(RANGE);
            if (where == SEARCH)
                enter_state(SEARCH);
            repeat (phase) @(posedge ref_clk);
            if (kind == "n_write") begin
                write_register(4'd0, 16'd24);
            end else if (kind == "restart") begin
                write_register(4'd2, 16'h0003);
            end else begin
                @(negedge ref_clk);
                model.ref_on = 1'b0;
                run_us(2.0 + 0.02 * (trial / PHASES));
                model.ref_on = 1'b1;
            end
            released_ns = $realtime;
            relock_runs(30.0, lock_us, runs, retries, shortest);
            if (shortest < shortest_all)
                shortest_all = shortest;
            // an undisturbed RANGE: 4 cycles to the window's start, 67 to its done
            check(shortest >= RANGE_CYCLES, $sformatf("%s: RANGE counts a window of its own (%0d cycles)",
                                                      at, shortest));
            // a dropout under fb_rst is not seen, and RANGE runs on
            if (kind != "dropout")
                check(runs == 1, $sformatf("%s: the event re-runs RANGE (%0d runs)", at, runs));
            check(lock === 1'b1 && lock_us <= 20.0 && retries == 0 && 4 * p + s == ratio,
                  $sformatf("%s: lock at N %0d within 20 us without a retry (%0d retries, %0.2f us)",
                            at, ratio, retries, lock_us));
            if (lock === 1'b1 && lock_us > slowest_us)
                slowest_us = lock_us;
            if (lock === 1'b1 && lock_us < fastest_us)
                fastest_us = lock_us;
            if (lock !== 1'b1 || lock_us > 20.0 || retries != 0 || (kind != "dropout" && runs != 1)
                || shortest < RANGE_CYCLES)
                if (missed == " none")
                    missed = $sformatf(" %0d", trial);
                else
                    missed = $sformatf("%s %0d", missed, trial);
        end
        check(band_acceptable(band, ratio * REF_HZ), $sformatf("band %0d against nearest %0d", band,
                                                               nearest_band(ratio * REF_HZ)));
        $display("INFO %s %0d trials over %0d phases, lock %0.2f to %0.2f us after the event, shortest RANGE %0d cycles, trials missed:%s",
                 case_name, lengths * PHASES, PHASES, fastest_us, slowest_us, shortest_all, missed);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Output enable through a restart from lock (review G2)
    // -------------------------------------------------------------------------
    task automatic restart_in_track_case();
        real lock_us;
        int  runs;
        int  retries;
        int  shortest;
        case_begin("restart_in_track");
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        run_us(1.0);
        check(out_en === 1'b1, "output enabled in lock");
        output_reset();
        write_register(4'd2, 16'h0003);
        released_ns = $realtime;
        relock_runs(30.0, lock_us, runs, retries, shortest);
        repeat (2) @(posedge ref_clk);
        #2;
        check(lock === 1'b1 && lock_us <= 20.0 && runs == 1,
              $sformatf("restart re-runs RANGE and locks within 20 us (%0d runs, %0.2f us)", runs, lock_us));
        check(output_off_states[RANGE] && output_off_states[SEARCH] && output_off_states[ACQUIRE]
              && !output_on_states[RANGE] && !output_on_states[SEARCH] && !output_on_states[ACQUIRE],
              $sformatf("out_en low in RANGE, SEARCH and ACQUIRE (on in %b, off in %b)", output_on_states,
                        output_off_states));
        check(out_en === 1'b1, "out_en high again in lock");
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // N written in FAIL (review G6)
    // -------------------------------------------------------------------------
    task automatic n_write_in_fail_case();
        real lock_us;
        int  cause;
        case_begin("n_write_in_fail");
        start(24, 0.55);
        while (fail !== 1'b1 && $realtime - released_ns < 60000.0)
            @(posedge ref_clk);
        read_cause(cause);
        check(fail === 1'b1 && state() == FAIL && cause == 1, $sformatf("FAIL with cause 1 (cause %0d)", cause));
        check(out_en === 1'b0, "output off in FAIL");
        model.scale = 1.0;
        output_reset();
        write_register(4'd0, 16'd20);
        released_ns = $realtime;
        repeat (2) @(posedge ref_clk);
        #1;
        check(state() == RANGE && fail === 1'b0 && fb_rst === 1'b1, "a write of N in FAIL re-runs RANGE under fb_rst");
        wait_lock(30.0, lock_us);
        read_cause(cause);
        check(lock === 1'b1 && lock_us <= 20.0 && !fail && cause == 0,
              $sformatf("lock at the new N within 20 us, cause cleared (%0.2f us, cause %0d)", lock_us, cause));
        check(p == 3'd5 && s == 3'd0, $sformatf("P 5 S 0 applied for N 20 (P %0d S %0d)", p, s));
        check(!output_on_states[RANGE] && !output_on_states[SEARCH] && !output_on_states[ACQUIRE],
              $sformatf("out_en low until lock (on in %b)", output_on_states));
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Decision changing at the capture edge (R6)
    // -------------------------------------------------------------------------
    task automatic capture_edge_case();
        real         lock_us;
        logic [17:0] previous;
        int          wrong;
        case_begin("early_at_capture_edge");
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        write_register(4'd1, 16'd10);
        model.early_override = 1'b1;
        wrong = 0;
        for (int cycle = 0; cycle < 48; cycle++) begin
            @(posedge ref_clk);
            #1;
            previous = dut.accumulator;
            @(negedge ref_clk);
            model.early_forced = (cycle % 5 == 2) ? model.early_forced : !model.early_forced;
            @(posedge ref_clk);
            #1;
            if (dut.accumulator != previous + 18'd1024 && dut.accumulator != previous - 18'd1024)
                wrong++;
        end
        check(wrong == 0, $sformatf("accumulator moves by exactly 1 LSB each cycle (%0d wrong)", wrong));
        model.early_override = 1'b0;
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Leaving lock from TRACK, FREEZE and REALIGN
    // -------------------------------------------------------------------------
    // A restart, N or enable low written at each REF cycle after a dropout's
    // return leaves FREEZE, REALIGN or TRACK with out_en still high.
    localparam int EXIT_PHASES = 16;

    task automatic exit_phase_case(input string kind);
        real      lock_us;
        bit [8:0] left_on;
        int       from_state;
        int       was_state;
        logic     gate;
        int       failures;
        case_begin($sformatf("exit_phase_%s", kind));
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        left_on  = '0;
        failures = 0;
        for (int phase = 0; phase < EXIT_PHASES; phase++) begin
            run_us(2.0);
            @(negedge ref_clk);
            model.ref_on = 1'b0;
            run_us(2.0);
            model.ref_on = 1'b1;
            repeat (phase) @(posedge ref_clk);
            fork
                if (kind == "n_write")
                    write_register(4'd0, 16'd20);
                else
                    write_register(4'd2, kind == "restart" ? 16'h0003 : 16'h0000);
            join_none
            // the edge that leaves for RANGE or BIAS
            from_state = -1;
            gate       = 1'bx;
            for (int cycle = 0; cycle < 40 && from_state < 0; cycle++) begin
                @(negedge ref_clk);
                was_state = state();
                gate   = out_en;
                @(posedge ref_clk);
                #1;
                if (state() != was_state && (state() == RANGE || state() == BIAS))
                    from_state = was_state;
            end
            if (from_state >= 0 && gate === 1'b1)
                left_on[from_state] = 1'b1;
            if (kind == "enable") begin
                run_us(1.0);
                write_register(4'd2, 16'h0001);
            end
            released_ns = $realtime;
            wait_lock(30.0, lock_us);
            if (from_state < 0 || lock !== 1'b1 || lock_us > 20.0) begin
                failures++;
                $display("INFO %s phase %0d: left state %0d, lock %0.2f us", case_name, phase, from_state, lock_us);
            end
        end
        check(failures == 0, $sformatf("each phase leaves for %s and relocks within 20 us (%0d misses)",
                                       kind == "enable" ? "BIAS" : "RANGE", failures));
        check(left_on[TRACK] && left_on[FREEZE] && left_on[REALIGN],
              $sformatf("left TRACK, FREEZE and REALIGN with out_en high (states %b)", left_on));
        $display("INFO %s left with out_en high from states %b", case_name, left_on);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Supply steps in lock
    // -------------------------------------------------------------------------
    // A step of the shared supply moves the ring's frequency within 10 ns. The
    // proportional path then holds the phase error at one sign until the
    // integral path has walked the code out; the run-length gear must do so
    // within 64 cycles, inside the lock detector's two windows.
    localparam int WALK_CYCLES  = 64;
    localparam int RUN_SEEN     = 8;

    // cycles from now to the reversal that ends the step's run of alike
    // signs, sampled after each capture edge, the longest run, and the
    // highest gear that register 1 read with the reads that disagreed
    task automatic walk_out(input int limit, output int cycles, output int longest, output int read_top,
                            output int read_wrong);
        int run;
        cycles     = -1;
        longest    = 0;
        run        = 0;
        read_top   = 0;
        read_wrong = 0;
        addr       = 4'd1;
        for (int cycle = 1; cycle <= limit && cycles < 0; cycle++) begin
            @(negedge ref_clk);
            #1;
            if (rdata[5:4] !== dut.gear)
                read_wrong++;
            else if (int'(rdata[5:4]) > read_top)
                read_top = int'(rdata[5:4]);
            if (dut.control.reversal === 1'b1) begin
                if (run >= RUN_SEEN)
                    cycles = cycle;
                run = 0;
            end else begin
                run++;
                if (run > longest)
                    longest = run;
            end
        end
    endtask

    task automatic supply_step_case(input string name, input real fraction);
        real lock_us;
        int  cycles;
        int  longest;
        int  steady_engaged;
        int  read_top;
        int  read_wrong;
        real code_before;
        case_begin(name);
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        check(lock_us > 0.0, "locked before the step");
        run_us(SETTLE_US);
        steady_engaged = gear_engaged;
        run_us(STEADY_US);
        check(gear_engaged == steady_engaged,
              $sformatf("gear not engaged in %0d us of steady lock (%0d times)", STEADY_US,
                        gear_engaged - steady_engaged));
        code_before = real'(dut.accumulator) / 1024.0;
        watch_start();
        @(negedge ref_clk);
        model.drift = fraction;
        walk_out(4 * WALK_CYCLES, cycles, longest, read_top, read_wrong);
        check(cycles > 0 && cycles <= WALK_CYCLES,
              $sformatf("error walked out within %0d cycles (%0d, longest run %0d)", WALK_CYCLES, cycles, longest));
        check(read_wrong == 0 && read_top == 2,
              $sformatf("register 1 reads the gear up to 2 (top %0d, %0d reads wrong)", read_top, read_wrong));
        run_us(20.0);
        watching = 1'b0;
        check(lock_drops == 0 && lock === 1'b1, $sformatf("lock held through the step (%0d drops)", lock_drops));
        check(fail == 1'b0 && state() == TRACK && dut.gear == 2'd0, "TRACK at its own step after the step");
        $display("INFO %s %0.2f%% is %0.1f LSB, walked out in %0d cycles, accumulator %0.2f to %0.2f LSB, worst edge error %0.1f ps, lock %b after 20 us",
                 case_name, 100.0 * fraction, fraction * 255.0 / model.dac_span * (1.0 + model.dac_span * code_before / 255.0),
                 cycles, code_before, real'(dut.accumulator) / 1024.0, watch_error * 1000.0, lock);
        model.drift = 0.0;
        case_end();
    endtask

    // A step of a few LSB at the slow corner, where the LSB is smallest (0.046%
    // of f) and the bandwidth lowest (2.0 MHz, model bench at ss), landing at
    // several phases of the lock detector's window: the take-back on the
    // reversal keeps the walk back shorter than a window.
    localparam real SLOW_DAC_SPAN   = 0.13;
    localparam real SLOW_GAIN_SCALE = 0.8;
    int slow_steps[3]     = '{3, 5, 9};
    int window_offsets[3] = '{0, 12, 24};

    task automatic supply_window_case(input string name, input int lsb, input int offset);
        real lock_us;
        real lsb_fraction;
        case_begin(name);
        start(20, 1.0);
        model.dac_span   = SLOW_DAC_SPAN;
        model.gain_scale = SLOW_GAIN_SCALE;
        wait_lock(30.0, lock_us);
        check(lock_us > 0.0, "locked before the step");
        run_us(SETTLE_US);
        while (dut.lock_detector.cycle !== 5'(offset))
            @(negedge ref_clk);
        lsb_fraction = model.dac_span / 255.0 / (1.0 + model.dac_span * real'(dut.accumulator) / 1024.0 / 255.0);
        watch_start();
        model.drift = real'(lsb) * lsb_fraction;
        run_us(20.0);
        watching = 1'b0;
        check(lock_drops == 0 && lock === 1'b1, $sformatf("lock held through a %0d LSB step at window cycle %0d (%0d drops)",
                                                          lsb, offset, lock_drops));
        check(fail == 1'b0 && state() == TRACK && dut.gear == 2'd0, "TRACK at its own step after the step");
        $display("INFO %s %0d LSB at window cycle %0d, worst edge error %0.1f ps, %0d drops",
                 case_name, lsb, offset, watch_error * 1000.0, lock_drops);
        model.drift = 0.0;
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Real losses of lock
    // -------------------------------------------------------------------------
    // A stuck sign, or a ring jump far past the DAC's and the proportional
    // path's reach, must still drop lock within the detector's two windows.
    localparam int DROP_CYCLES = 3 * 32;

    task automatic lock_loss_case(input string name, input bit stuck, input real fraction);
        real lock_us;
        int    cycles;
        bit    geared;
        string top_gear;
        case_begin(name);
        start(20, 1.0);
        wait_lock(30.0, lock_us);
        check(lock_us > 0.0, "locked before the loss");
        run_us(2.0);
        watch_start();
        @(negedge ref_clk);
        if (stuck) begin
            model.early_override = 1'b1;
            model.early_forced   = 1'b1;
        end else begin
            model.drift = fraction;
        end
        cycles = 0;
        geared = 1'b0;
        while (lock === 1'b1 && cycles < 4 * DROP_CYCLES) begin
            @(posedge ref_clk);
            #1;
            cycles++;
            geared = geared || dut.gear == 2'd2;
        end
        watching = 1'b0;
        top_gear = geared ? "reached" : "not reached";
        check(lock === 1'b0 && cycles <= DROP_CYCLES,
              $sformatf("lock dropped within %0d cycles (%0d)", DROP_CYCLES, cycles));
        check(out_en === 1'b0 || state() == TRACK, "out_en falls on leaving TRACK");
        $display("INFO %s lock dropped after %0d cycles, top gear %s, state %0d band %0d code %0d", case_name,
                 cycles, top_gear, state(), band, code);
        model.early_override = 1'b0;
        model.drift          = 0.0;
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    int ratios[9]   = '{16, 17, 18, 19, 20, 21, 22, 23, 24};
    int percents[5] = '{-10, -5, 0, 5, 10};
    string only     = "";
    string window_kinds[3] = '{"n_write", "restart", "dropout"};
    int heat_ratios[2]     = '{16, 24};

    // +only=PREFIX runs the cases whose group starts with it
    function automatic bit wanted(input string group);
        return only == "" || only == group.substr(0, only.len() - 1);
    endfunction

    initial begin
        void'($value$plusargs("only=%s", only));
        foreach (ratios[r])
            foreach (percents[q]) begin
                if (wanted("cold") || percents[q] == 0)
                    cold_lock(ratios[r], percents[q]);
                if (percents[q] == 0)
                    reference_bands[ratios[r]] = band;
                if (ratios[r] == 20 && percents[q] == 0)
                    reference_band = band;
            end
        if (wanted("bias"))
            bias_case();
        if (wanted("range")) begin
            cold_lock_named("range_step_ring50", 20, 0.5);
            cold_lock_named("range_step_ring70", 20, 0.7);
            cold_lock_named("range_step_ring140", 20, 1.4);
            cold_lock_named("range_step_ring200", 20, 2.0);
        end
        if (wanted("enable"))
            enable_case();
        if (wanted("acquire"))
            acquire_timeout_case();
        if (wanted("temperature")) begin
            temperature_case(1'b1);
            temperature_case(1'b0);
            for (int condition = 0; condition < LAW_CONDITIONS; condition++)
                foreach (heat_ratios[r]) begin
                    heat_case(condition, heat_ratios[r], 1'b0);
                    heat_case(condition, heat_ratios[r], 1'b1);
                end
        end
        if (wanted("rail")) begin
            // band 0 at range 3, mid code, 1% below 1 GHz
            rail_case(20, 0.553, 0, 1'b1);
            rail_case(20, 0.553, 0, 1'b0);
            rail_case(21, 1.0, 7, 1'b1);
            rail_case(21, 1.0, 7, 1'b0);
            // band 15 at range 0, mid code, 0.5% above 0.8 GHz: the ring is too
            // fast for range 1 at N = 16
            rail_case(16, 1.508, 15, 1'b1);
            rail_case(16, 1.508, 15, 1'b0);
        end
        if (wanted("neighbour"))
            neighbour_case();
        if (wanted("gap"))
            gap_case();
        if (wanted("reach")) begin
            out_of_reach_case("target_above_band0_fails", 24, 0.55);
            out_of_reach_case("target_below_band15_fails", 16, 3.0);
        end
        if (wanted("dropout")) begin
            dropout_case("bias", 0);
            dropout_case("range", 0);
            for (int trial = 1; trial <= 5; trial++)
                dropout_case($sformatf("search_trial%0d", trial), trial);
            dropout_case("acquire", 0);
            dropout_case("track", 0);
            dropout_case("track", 0, 21);
            dropout_case("track", 0, 23);
            dropout_realign_case();
            dropout_fail_case();
        end
        if (wanted("missing"))
            missing_cycles_case();
        if (wanted("n_"))
            n_write_case();
        if (wanted("n_"))
            n_refused_case();
        if (wanted("capture"))
            capture_edge_case();
        if (wanted("restart"))
            restart_in_track_case();
        if (wanted("n_"))
            n_write_in_fail_case();
        if (wanted("exit")) begin
            exit_phase_case("restart");
            exit_phase_case("n_write");
            exit_phase_case("enable");
        end
        if (wanted("window")) begin
            foreach (window_kinds[k]) begin
                window_phase_case(window_kinds[k], RANGE);
                window_phase_case(window_kinds[k], SEARCH);
            end
        end

        if (wanted("supply")) begin
            supply_step_case("supply_step_up_0p15pct", 0.0015);
            supply_step_case("supply_step_down_0p15pct", -0.0015);
            supply_step_case("supply_step_up_1p5pct", 0.015);
            foreach (slow_steps[step])
                foreach (window_offsets[offset])
                    supply_window_case($sformatf("supply_step_slow_%0dlsb_cycle%0d", slow_steps[step], window_offsets[offset]),
                                       slow_steps[step], window_offsets[offset]);
        end
        if (wanted("lock_loss")) begin
            lock_loss_case("lock_loss_stuck_sign", 1'b1, 0.0);
            lock_loss_case("lock_loss_jump_25pct", 1'b0, 0.25);
        end

        case_begin("ratio_only_under_fb_rst");
        check(ratio_changes_unheld == 0, $sformatf("p and s changed only under fb_rst (%0d changes)",
                                                   ratio_changes_unheld));
        case_end();
        $display("INFO ACQUIRE left for TRACK %0d times in all cases", acquire_exits_all);
        $display("INFO gear engaged in lock %0d times in all cases, in %0d cases", gear_engaged_all, gear_cases);
        // a check of ACQUIRE's exit that never saw one would pass unread
        check(acquire_exits_all > 0, "ACQUIRE left for TRACK at least once in the cases run");
        $display("logic_bench: %0d passed, %0d failed, %0d cases missed", passed, failed, cases_missed);
        $finish;
    end

endmodule
