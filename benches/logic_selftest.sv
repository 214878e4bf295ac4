// =============================================================================
// logic_selftest.sv    self-test and register cases around the model
// =============================================================================

`timescale 1ns / 1ps

module logic_selftest;

    localparam int TRACK    = 4;
    localparam int FREEZE   = 5;
    localparam int REALIGN  = 6;
    localparam int SELFTEST = 8;
    localparam int ACQUIRE  = 3;
    localparam int RANGE    = 1;
    localparam int FAIL     = 7;

    localparam logic [3:0] ADDRESS_N        = 4'd0;
    localparam logic [3:0] ADDRESS_STEP     = 4'd1;
    localparam logic [3:0] ADDRESS_CONTROL  = 4'd2;
    localparam logic [3:0] ADDRESS_STATUS   = 4'd3;
    localparam logic [3:0] ADDRESS_READBACK = 4'd4;
    localparam logic [3:0] ADDRESS_MONITOR  = 4'd5;
    localparam logic [3:0] ADDRESS_TEST     = 4'd6;
    localparam logic [3:0] ADDRESS_RELOCK   = 4'd7;
    localparam logic [3:0] ADDRESS_INDEX    = 4'd8;
    localparam logic [3:0] ADDRESS_LOWER    = 4'd9;
    localparam logic [3:0] ADDRESS_UPPER    = 4'd10;
    localparam logic [3:0] ADDRESS_GAPS     = 4'd11;

    localparam logic [15:0] CONTROL_RUN     = 16'h0001;
    localparam logic [15:0] CONTROL_TEST    = 16'h0009;

    localparam real REF_NS          = 20.0;
    localparam real WINDOW_S        = 2048 * 20e-9;
    localparam real COUNT_TOLERANCE = 1.1;
    localparam real RELOCK_ROW_US   = 2.0;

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
    int    passed       = 0;
    int    failed       = 0;
    int    case_failed  = 0;
    int    cases_missed = 0;
    string case_name;
    real   released_ns;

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
        ring_reset();
    endtask

    task automatic case_end();
        ring_end();
        if (case_failed == 0) begin
            $display("CASE %s pass", case_name);
        end else begin
            cases_missed++;
            $display("CASE %s miss", case_name);
        end
    endtask

    // -------------------------------------------------------------------------
    // Ring settings behind the output gate, and lock only in TRACK
    // -------------------------------------------------------------------------
    `include "logic_ring_check.svh"

    // -------------------------------------------------------------------------
    // Register port, reset and waits
    // -------------------------------------------------------------------------
    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    // read in the low half of REF, away from the edge that moves the fields
    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge ref_clk);
        addr = address;
        #1;
        value = rdata;
    endtask

    task automatic start(input int ratio, input real ring_scale, input int gap_band, input real gap_factor);
        rst_n = 1'b1;
        #1;
        rst_n = 1'b0;
        model.scale          = ring_scale;
        model.drift          = 0.0;
        model.forced_hz      = 0.0;
        model.gap_band       = gap_band;
        model.gap_factor     = gap_factor;
        model.dac_span       = 0.204;
        model.ref_on         = 1'b1;
        model.ref_skip       = 0;
        model.early_override = 1'b0;
        #35;
        rst_n = 1'b1;
        released_ns = $realtime;
        if (ratio != 20)
            write_register(ADDRESS_N, 16'(ratio));
    endtask

    task automatic wait_lock(input real limit_us, output real lock_us);
        real deadline;
        deadline = $realtime + limit_us * 1000.0;
        lock_us  = -1.0;
        while ($realtime < deadline && lock !== 1'b1)
            @(posedge ref_clk);
        if (lock === 1'b1)
            lock_us = ($realtime - released_ns) / 1000.0;
    endtask

    task automatic wait_state(input int wanted, input real limit_us);
        real deadline;
        deadline = $realtime + limit_us * 1000.0;
        while (state() != wanted && $realtime < deadline)
            @(posedge ref_clk);
    endtask

    // monitor count of the model's ring at a setting, over the 2048-cycle window
    function automatic real expected_count(input int at_range, input int at_band, input real at_code);
        return model.table_hz(at_range, at_band, at_code) * WINDOW_S / 32.0;
    endfunction

    // -------------------------------------------------------------------------
    // Observations of a self-test run
    // -------------------------------------------------------------------------
    int         sweep_points;
    int         sweep_wrong;
    int         blocked_pulses;
    int         gate_wrong;
    bit         gate_lost_seen;
    bit         gate_park_seen;
    bit         gate_closed_seen;
    logic [3:0] held_band;
    logic [7:0] held_code;
    bit         restored;
    bit         restore_seen;
    real        closed_ns;
    real        enable_ns;
    real        opened_ns;
    real        relocked_ns;
    logic [17:0] gate_accumulator;
    logic [3:0]  gate_band;
    logic [7:0]  gate_code;
    int          previous_state;

    task automatic observe_reset();
        sweep_points     = 0;
        sweep_wrong      = 0;
        blocked_pulses   = 0;
        gate_wrong       = 0;
        gate_lost_seen   = 1'b0;
        gate_park_seen   = 1'b0;
        gate_closed_seen = 1'b0;
        restored         = 1'b0;
        restore_seen     = 1'b0;
        closed_ns        = -1.0;
        enable_ns        = -1.0;
        opened_ns        = -1.0;
        relocked_ns      = -1.0;
    endtask

    // hand-over to the sweep and back to ACQUIRE
    always @(posedge ref_clk) begin
        #0.1;
        if (state() == SELFTEST && previous_state == TRACK) begin
            held_band = dut.held_band;
            held_code = dut.integral_code;
        end
        if (state() == ACQUIRE && previous_state == SELFTEST) begin
            restore_seen = 1'b1;
            restored     = band == held_band && code == held_code;
        end
        previous_state = state();
    end

    // each monitor window of the sweep opens on its point's band and code
    always @(posedge ref_clk) begin
        #0.1;
        if (dut.monitor_restart && dut.test_sweep) begin
            if (band != 4'(sweep_points / 2) || code != ((sweep_points % 2 == 1) ? 8'd255 : 8'd0)
                || park !== 1'b1)
                sweep_wrong++;
            sweep_points++;
        end
        if (dut.forcing && out_en !== 1'b0)
            sweep_wrong++;
    end

    // the closed gate: reference pulses held back, codes frozen, no
    // acknowledgement and no REALIGN
    always @(negedge ref_en) begin
        closed_ns        = $realtime;
        gate_closed_seen = 1'b1;
        gate_accumulator = dut.accumulator;
        gate_band        = band;
        gate_code        = code;
    end

    always @(posedge ref_clk) begin
        #0.1;
        if (closed_ns >= 0.0 && opened_ns < 0.0 && ref_gated === 1'b0)
            blocked_pulses++;
        if (ref_en === 1'b0 && closed_ns >= 0.0) begin
            if (dut.acknowledge !== 1'b0 || state() == REALIGN || dut.accumulator != gate_accumulator
                || band != gate_band)
                gate_wrong++;
            gate_lost_seen = gate_lost_seen || ref_lost === 1'b1;
            gate_park_seen = gate_park_seen || park === 1'b1;
        end
    end

    always @(posedge ref_en)
        if (gate_closed_seen)
            enable_ns = $realtime;

    always @(posedge ref_gated)
        if (enable_ns >= 0.0 && opened_ns < 0.0)
            opened_ns = $realtime;

    always @(posedge lock)
        if (opened_ns >= 0.0 && relocked_ns < 0.0)
            relocked_ns = $realtime;

    // run the self-test from lock and wait for its end
    task automatic run_self_test(output bit finished);
        real deadline;
        observe_reset();
        write_register(ADDRESS_CONTROL, CONTROL_TEST);
        deadline = $realtime + 3.0e6;
        repeat (2) @(posedge ref_clk);
        #1;
        while (dut.test_busy === 1'b1 && $realtime < deadline) begin
            @(posedge ref_clk);
            #1;
        end
        finished = dut.test_done === 1'b1;
    endtask

    // the reported table against the model's band curve
    task automatic compare_table(output int worst_band, output real worst_counts, output int wrong);
        logic [15:0] value;
        real         error;
        worst_band   = -1;
        worst_counts = 0.0;
        wrong        = 0;
        for (int index = 0; index < 16; index++) begin
            write_register(ADDRESS_INDEX, 16'(index));
            for (int side = 0; side < 2; side++) begin
                read_register(side == 0 ? ADDRESS_LOWER : ADDRESS_UPPER, value);
                error = real'(value) - expected_count(range, index, side == 0 ? 0.0 : 255.0);
                if (error < 0.0)
                    error = -error;
                if (error > worst_counts) begin
                    worst_counts = error;
                    worst_band   = index;
                end
                if (error > COUNT_TOLERANCE || value[15:12] != 4'd0)
                    wrong++;
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Band table (self-test sweep)
    // -------------------------------------------------------------------------
    task automatic band_table_case(output bit finished);
        real         lock_us;
        logic [15:0] status;
        logic [15:0] value;
        int          worst_band;
        real         worst_counts;
        int          wrong;
        case_begin("selftest_band_table");
        start(20, 1.0, 99, 1.0);
        wait_lock(30.0, lock_us);
        check(lock === 1'b1, $sformatf("locked before the self-test (%0.2f us)", lock_us));
        run_self_test(finished);
        check(finished, "self-test done");
        read_register(ADDRESS_STATUS, status);
        check(status[12] && !status[11] && !status[13] && !status[15],
              $sformatf("status done, not busy, refused or aborted (%b)", status[15:11]));
        check(state() == TRACK && lock === 1'b1 && fail === 1'b0 && out_en === 1'b1,
              "ends in TRACK, locked and with the output enabled");
        check(sweep_points == 32 && sweep_wrong == 0,
              $sformatf("32 windows on their band and code, pump parked and output off (%0d, %0d wrong)",
                        sweep_points, sweep_wrong));
        check(restore_seen && restored, $sformatf("band %0d and code %0d restored for ACQUIRE", held_band, held_code));
        compare_table(worst_band, worst_counts, wrong);
        check(wrong == 0, $sformatf("edges within %0.1f counts of the model (worst %0.2f at band %0d)",
                                    COUNT_TOLERANCE, worst_counts, worst_band));
        read_register(ADDRESS_TEST, value);
        check(value[5:4] == range && value[2:0] == 3'd0, $sformatf("table range %0d and cause 0 (%h)", range, value));
        read_register(ADDRESS_GAPS, value);
        check(value == 16'd0 && !status[14], $sformatf("no gap in the model's overlapping bands (%h)", value));
        write_register(ADDRESS_INDEX, 16'd0);
        read_register(ADDRESS_UPPER, value);
        $display("INFO %s range %0d, band 0 upper %0d (model %0.1f), worst error %0.2f counts at band %0d",
                 case_name, range, value, expected_count(range, 0, 255.0), worst_counts, worst_band);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Timed relock (self-test gate)
    // -------------------------------------------------------------------------
    task automatic relock_case(input bit finished);
        logic [15:0] value;
        real         measured_cycles;
        real         reported_us;
        case_begin("selftest_relock_timed");
        check(finished, "self-test done");
        check(blocked_pulses == 500, $sformatf("500 reference pulses held back (%0d)", blocked_pulses));
        check(gate_lost_seen && gate_park_seen, "ref_lost raised and the pump parked behind the gate");
        check(gate_wrong == 0, $sformatf("codes frozen, no acknowledgement and no REALIGN while closed (%0d cycles wrong)",
                                         gate_wrong));
        read_register(ADDRESS_RELOCK, value);
        measured_cycles = (relocked_ns - opened_ns) / REF_NS;
        reported_us     = real'(value[11:0]) * REF_NS / 1000.0;
        check(opened_ns > 0.0 && relocked_ns > opened_ns, "gate opened and lock regained");
        check(reported_us > 0.0 && reported_us <= RELOCK_ROW_US,
              $sformatf("relock %0.2f us within the %0.1f us row", reported_us, RELOCK_ROW_US));
        check(real'(value[11:0]) >= measured_cycles - 2.0 && real'(value[11:0]) <= measured_cycles + 2.0,
              $sformatf("reported %0d cycles against %0.2f measured from the first gated edge to lock",
                        value[11:0], measured_cycles));
        read_register(ADDRESS_STATUS, value);
        check(value[5] == 1'b0, "the gate's own loss leaves the ref_lost status clear");
        $display("INFO %s relock %0d cycles (%0.2f us), measured %0.2f cycles, gate closed %0.2f us", case_name,
                 dut.relock_cycles, reported_us, measured_cycles, (enable_ns - closed_ns) / 1000.0);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Planted gap
    // -------------------------------------------------------------------------
    // Bands 12 to 15 of the model run 15% slow, which leaves band 12's fastest
    // count about 1% below band 11's slowest.
    localparam int  GAP_BAND   = 12;
    localparam real GAP_FACTOR = 0.85;

    task automatic planted_gap_case();
        real         lock_us;
        bit          finished;
        logic [15:0] value;
        logic [15:0] status;
        int          worst_band;
        real         worst_counts;
        int          wrong;
        case_begin("selftest_planted_gap");
        start(20, 1.0, GAP_BAND, GAP_FACTOR);
        wait_lock(30.0, lock_us);
        check(lock === 1'b1, $sformatf("locked before the self-test (%0.2f us)", lock_us));
        run_self_test(finished);
        check(finished, "self-test done");
        compare_table(worst_band, worst_counts, wrong);
        check(wrong == 0, $sformatf("edges within %0.1f counts of the model (worst %0.2f at band %0d)",
                                    COUNT_TOLERANCE, worst_counts, worst_band));
        read_register(ADDRESS_GAPS, value);
        check(value == {1'b1, 15'(1 << (GAP_BAND - 1))},
              $sformatf("gap flagged at bands %0d and %0d alone (%b)", GAP_BAND - 1, GAP_BAND, value));
        read_register(ADDRESS_STATUS, status);
        check(status[14] == 1'b1, "gap summary in the status");
        $display("INFO %s band %0d lower %0.1f, band %0d upper %0.1f counts in the model, gaps %b", case_name,
                 GAP_BAND - 1, expected_count(range, GAP_BAND - 1, 0.0), GAP_BAND,
                 expected_count(range, GAP_BAND, 255.0), value[14:0]);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Requests that must be refused
    // -------------------------------------------------------------------------
    bit forced_seen;

    always @(posedge ref_clk)
        if (dut.test_sweep === 1'b1 || ref_en === 1'b0 || state() == SELFTEST)
            forced_seen = 1'b1;

    task automatic refused_case();
        real         lock_us;
        logic [15:0] value;
        logic [3:0]  band_before;
        logic [7:0]  code_before;
        case_begin("selftest_while_ref_lost");
        start(20, 1.0, 99, 1.0);
        wait_lock(30.0, lock_us);
        @(negedge ref_clk);
        model.ref_on = 1'b0;
        #10000;
        model.ref_on = 1'b1;
        released_ns = $realtime;
        wait_lock(30.0, lock_us);
        repeat (40) @(posedge ref_clk);
        read_register(ADDRESS_STATUS, value);
        check(lock === 1'b1 && value[5] == 1'b1, "relocked with the ref_lost status still set");

        forced_seen = 1'b0;
        band_before = band;
        code_before = code;
        write_register(ADDRESS_CONTROL, CONTROL_TEST);
        repeat (2200) @(posedge ref_clk);
        read_register(ADDRESS_STATUS, value);
        check(value[13] && !value[11] && !value[12], $sformatf("refused and flagged (status %b)", value[15:11]));
        read_register(ADDRESS_TEST, value);
        check(value[2:0] == 3'd2, $sformatf("cause 2, reference lost (%0d)", value[2:0]));
        check(!forced_seen, "no sweep, no forced band or code and the gate kept open");
        check(band == band_before && state() == TRACK && lock === 1'b1, "band, TRACK and lock kept");
        check(code >= code_before - 8'd2 && code <= code_before + 8'd2,
              $sformatf("code %0d as before (%0d), tracking only", code, code_before));

        // not locked: a request during the search
        write_register(ADDRESS_CONTROL, 16'h0007);
        wait_state(2, 10.0);
        forced_seen = 1'b0;
        write_register(ADDRESS_CONTROL, CONTROL_TEST);
        repeat (4) @(posedge ref_clk);
        read_register(ADDRESS_TEST, value);
        check(value[2:0] == 3'd1 && dut.test_refused && !dut.test_busy,
              $sformatf("a request during the search is refused with cause 1 (%0d)", value[2:0]));
        released_ns = $realtime;
        wait_lock(30.0, lock_us);
        check(lock === 1'b1 && !forced_seen, "the search goes on to lock without a sweep");
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic [15:0] snapshot [16];
    logic [15:0] after [16];

    task automatic read_all(input bit into_snapshot);
        logic [15:0] value;
        for (int address = 0; address < 16; address++) begin
            read_register(4'(address), value);
            if (into_snapshot)
                snapshot[address] = value;
            else
                after[address] = value;
        end
    endtask

    // held in BIAS so that no field moves; the self-test results stay
    task automatic read_only_case();
        logic [3:0]  read_only [12] = '{4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd9, 4'd10, 4'd11,
                                        4'd12, 4'd13, 4'd14, 4'd15};
        int          changed;
        bit          results;
        case_begin("register_read_only_write");
        write_register(ADDRESS_INDEX, 16'd6);
        write_register(ADDRESS_CONTROL, 16'h0000);
        repeat (2 * 2048 + 16) @(posedge ref_clk);
        read_all(1'b1);
        results = snapshot[ADDRESS_LOWER] != 16'd0 && snapshot[ADDRESS_RELOCK] != 16'd0;
        check(results, "self-test results held through BIAS");
        changed = 0;
        foreach (read_only[index]) begin
            write_register(read_only[index], 16'hffff);
            read_all(1'b0);
            for (int address = 0; address < 16; address++)
                if (after[address] != snapshot[address]) begin
                    changed++;
                    $display("NOTE write to %0d changed address %0d from %h to %h", read_only[index],
                             address, snapshot[address], after[address]);
                end
            write_register(read_only[index], 16'h0000);
            read_all(1'b0);
            for (int address = 0; address < 16; address++)
                if (after[address] != snapshot[address])
                    changed++;
        end
        check(changed == 0, $sformatf("writes to the 12 read-only addresses change nothing (%0d changes)", changed));
        check(state() == 0 && pd_n == 1'b0, "still in BIAS");
        write_register(ADDRESS_CONTROL, CONTROL_RUN);
        case_end();
    endtask

    task automatic refused_n_case();
        real         lock_us;
        logic [15:0] value;
        logic [15:0] refused_values [6] = '{16'd0, 16'd15, 16'd25, 16'd31, 16'h0114, 16'h8010};
        bit          left_track;
        case_begin("register_refused_n");
        start(20, 1.0, 99, 1.0);
        wait_lock(30.0, lock_us);
        foreach (refused_values[index]) begin
            left_track = 1'b0;
            write_register(ADDRESS_N, refused_values[index]);
            repeat (4) begin
                @(posedge ref_clk);
                #1;
                left_track = left_track || state() != TRACK;
            end
            read_register(ADDRESS_STATUS, value);
            check(value[10] == 1'b1, $sformatf("%h flagged as refused", refused_values[index]));
            read_register(ADDRESS_N, value);
            check(value == 16'd20 && p == 3'd5 && s == 3'd0, $sformatf("%h keeps N 20 (%0d)", refused_values[index], value));
            check(!left_track && lock === 1'b1, $sformatf("%h re-runs nothing", refused_values[index]));
        end
        write_register(ADDRESS_N, 16'd22);
        repeat (2) @(posedge ref_clk);
        #1;
        check(state() == RANGE, "an accepted N re-runs RANGE");
        read_register(ADDRESS_STATUS, value);
        check(value[10] == 1'b0, "an accepted N clears the flag");
        released_ns = $realtime;
        wait_lock(30.0, lock_us);
        write_register(ADDRESS_N, 16'h0116);
        repeat (4) @(posedge ref_clk);
        read_register(ADDRESS_STATUS, value);
        check(value[10] == 1'b1, "a refused value after N 22 sets the flag again");
        read_register(ADDRESS_N, value);
        check(value == 16'd22 && p == 3'd5 && s == 3'd2, $sformatf("and keeps N 22 (%0d)", value));
        case_end();
    endtask

    // every field against the logic's own state, sampled in the same half cycle
    task automatic readback_case(input bit finished);
        logic [15:0] value;
        logic [15:0] expected;
        int          wrong;
        case_begin("register_readback");
        check(finished, "self-test done before the read-back");
        wrong = 0;
        repeat (8) begin
            read_register(ADDRESS_STATUS, value);
            expected = {dut.test_aborted, dut.gap_found, dut.test_refused, dut.test_done, dut.test_busy,
                        dut.register_block.n_refused, dut.fail_cause, fail, dut.ref_lost_status, lock, dut.state};
            if (value != expected) begin
                wrong++;
                $display("NOTE status %h against %h", value, expected);
            end
            read_register(ADDRESS_READBACK, value);
            if (value != {pump_range, range, band, code}) begin
                wrong++;
                $display("NOTE read-back %h against range %0d band %0d code %0d", value, range, band, code);
            end
            read_register(ADDRESS_MONITOR, value);
            if (value != {4'd0, dut.monitor_count})
                wrong++;
            repeat (300) @(posedge ref_clk);
        end
        check(wrong == 0, $sformatf("status, band, range, code and monitor as held (%0d wrong)", wrong));
        check(dut.monitor_count > 12'd1000, $sformatf("monitor count %0d in lock", dut.monitor_count));

        wrong = 0;
        read_register(ADDRESS_RELOCK, value);
        if (value != {4'd0, dut.relock_cycles})
            wrong++;
        read_register(ADDRESS_TEST, value);
        if (value != {10'd0, dut.table_range, 1'b0, dut.test_cause})
            wrong++;
        read_register(ADDRESS_GAPS, value);
        if (value != {dut.gap_found, dut.gaps})
            wrong++;
        for (int index = 0; index < 16; index++) begin
            write_register(ADDRESS_INDEX, 16'(index));
            read_register(ADDRESS_INDEX, value);
            if (value != 16'(index))
                wrong++;
            read_register(ADDRESS_LOWER, value);
            if (value != {4'd0, dut.test.lower[index]})
                wrong++;
            read_register(ADDRESS_UPPER, value);
            if (value != {4'd0, dut.test.upper[index]})
                wrong++;
        end
        check(wrong == 0, $sformatf("relock, cause, range, gaps and all 32 table counts as held (%0d wrong)", wrong));
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Rail step from the band table (design review case 5)
    // -------------------------------------------------------------------------
    // After a self-test the rail rule's step comes from the 2048-cycle table:
    // the step taken must be the one the read-back table gives, and the ring
    // must land within two DAC codes of its frequency before the step.
    bit         stepped;
    int         step_from_band;
    int         step_to_band;
    real        step_from_code;
    real        step_to_code;
    bit         step_from_table;
    int         step_searched;
    bit         table_earlier;
    int         search_step_earlier;
    logic [3:0] band_earlier;
    real        code_earlier;

    always @(posedge ref_clk) begin
        #0.1;
        if (!stepped && state() == TRACK && band != band_earlier && dut.test_busy === 1'b0
            && previous_state == TRACK) begin
            stepped         = 1'b1;
            step_from_band  = band_earlier;
            step_to_band    = band;
            step_from_code  = code_earlier;
            step_to_code    = real'(dut.accumulator) / 1024.0;
            step_from_table = table_earlier;
            step_searched   = search_step_earlier;
        end
        table_earlier       = dut.control.table_step_valid;
        search_step_earlier = dut.pair_step;
        band_earlier        = band;
        code_earlier        = real'(dut.accumulator) / 1024.0;
    end

    task automatic table_step_case();
        real         lock_us;
        bit          finished;
        bit          upward;
        logic [15:0] value;
        int          faster;
        int          slower;
        real         faster_upper;
        real         faster_lower;
        real         slower_upper;
        real         slower_lower;
        int          expected;
        real         frequency_error;
        real         deadline;
        case_begin("selftest_table_rail_step");
        start(21, 1.0, 99, 1.0);
        wait_lock(30.0, lock_us);
        run_self_test(finished);
        check(finished, "self-test done");
        write_register(ADDRESS_STEP, 16'd7);
        upward = band != 4'd0;
        faster = upward ? int'(band) - 1 : int'(band);
        slower = faster + 1;
        write_register(ADDRESS_INDEX, 16'(faster));
        read_register(ADDRESS_LOWER, value);
        faster_lower = real'(value);
        read_register(ADDRESS_UPPER, value);
        faster_upper = real'(value);
        write_register(ADDRESS_INDEX, 16'(slower));
        read_register(ADDRESS_LOWER, value);
        slower_lower = real'(value);
        read_register(ADDRESS_UPPER, value);
        slower_upper = real'(value);
        expected = upward ? int'($floor(255.0 * (faster_upper - slower_upper) / (faster_upper - faster_lower)))
                          : int'($floor(255.0 * (faster_lower - slower_lower) / (slower_upper - slower_lower)));

        // a slower ring drives the code to the upper rail, a faster one to the lower
        stepped  = 1'b0;
        deadline = $realtime + 150000.0;
        while (!stepped && $realtime < deadline && fail !== 1'b1) begin
            #100;
            model.drift = model.drift + (upward ? -0.0001 : 0.0001);
        end
        check(stepped && step_to_band == (upward ? faster : slower),
              $sformatf("rail step from band %0d to %0d", step_from_band, step_to_band));
        check(step_from_table, "the step came from the band table");
        check(int'($floor(step_from_code)) - int'(step_to_code) == (upward ? expected : -expected),
              $sformatf("code %0.2f to %0.0f, step %0d from the table", step_from_code, step_to_code, expected));
        frequency_error = model.table_hz(range, step_to_band, step_to_code)
                          / model.table_hz(range, step_from_band, step_from_code) - 1.0;
        check(frequency_error < 0.0016 && frequency_error > -0.0016,
              $sformatf("frequency kept within two codes across the step (%0.3f%%)", 100.0 * frequency_error));
        $display("INFO %s band %0d to %0d, code %0.2f to %0.0f, step %0d (search counts %0d), frequency error %0.3f%%",
                 case_name, step_from_band, step_to_band, step_from_code, step_to_code, expected, step_searched,
                 100.0 * frequency_error);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Restart behind the gate (review G6)
    // -------------------------------------------------------------------------
    // A restart written while the gate holds the loop in FREEZE aborts the
    // test and is itself carried out: RANGE runs once the gate opens.
    task automatic restart_in_freeze_case();
        real         lock_us;
        real         deadline;
        real         restart_ns;
        bit          range_seen;
        logic [15:0] value;
        case_begin("selftest_restart_in_freeze");
        start(20, 1.0, 99, 1.0);
        wait_lock(30.0, lock_us);
        check(lock === 1'b1, $sformatf("locked before the self-test (%0.2f us)", lock_us));
        observe_reset();
        write_register(ADDRESS_CONTROL, CONTROL_TEST);
        deadline = $realtime + 3.0e6;
        while (ref_en !== 1'b0 && $realtime < deadline)
            @(posedge ref_clk);
        repeat (40) @(posedge ref_clk);
        #1;
        check(state() == FREEZE && ref_en === 1'b0, $sformatf("FREEZE behind the closed gate (state %0d)", state()));
        write_register(ADDRESS_CONTROL, 16'h0003);
        restart_ns = $realtime;
        range_seen = 1'b0;
        deadline   = $realtime + 30000.0;
        while ($realtime < deadline && !(range_seen && lock === 1'b1)) begin
            @(posedge ref_clk);
            #1;
            range_seen = range_seen || state() == RANGE;
        end
        read_register(ADDRESS_TEST, value);
        check(dut.test_aborted === 1'b1 && value[2:0] == 3'd5 && ref_en === 1'b1,
              $sformatf("test aborted with cause 5 and the gate open (cause %0d)", value[2:0]));
        check(range_seen, "the restart re-runs RANGE once the gate opens");
        check(lock === 1'b1 && fail === 1'b0 && $realtime - restart_ns <= 20000.0,
              $sformatf("locks within 20 us of the restart (%0.2f us)", ($realtime - restart_ns) / 1000.0));
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    initial begin
        bit finished;
        previous_state = 0;
        observe_reset();
        band_table_case(finished);
        relock_case(finished);
        readback_case(finished);
        read_only_case();
        planted_gap_case();
        refused_case();
        refused_n_case();
        table_step_case();
        restart_in_freeze_case();
        $display("logic_selftest: %0d passed, %0d failed, %0d cases missed", passed, failed, cases_missed);
        $finish;
    end

endmodule
