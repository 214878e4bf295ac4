// =============================================================================
// logic_model.sv       behavioural ring, dividers, PFD and sense flop
// =============================================================================

`timescale 1ns / 1ps

module logic_model (
    input  logic [7:0] code,
    input  logic [3:0] band,
    input  logic [1:0] range,
    input  logic       park,
    input  logic       fb_rst,
    input  logic [2:0] p,
    input  logic [2:0] s,
    input  logic       mon_rst,
    input  logic       ref_en,
    output logic       ref_clk,
    output logic       ref_gated,
    output logic       early,
    output logic       fb,
    output logic       mon
);

    // -------------------------------------------------------------------------
    // Parameters and the runs they come from
    // -------------------------------------------------------------------------
    // ring table at range 2, vctrl parked: ring bench at tt, 1.80 V, 27 C,
    // schematic (tuning curves, datasheet section 4): band 0 at code 0
    // 1.33 GHz, band 15 at code 0 0.72 GHz, 1 / (1 + 0.0565 band) between
    localparam real BAND0_HZ        = 1.33e9;
    localparam real BAND_FACTOR     = 0.0565;
    // DAC: 0.080% of f a code at band 8, range 2 (loop bench tuning at tt,
    // sign-off run of 2026-12-20, datasheet section 2), linear in code
    localparam real DAC_SPAN        = 0.204;
    // range trim: 1.22 a step in frequency, the mean of the extracted ring's
    // 1.19 to 1.25 at tt (ring bench, both supply and temperature ends)
    localparam real RANGE_RATIO     = 1.22;
    // proportional path: kv 0.536 /V (ring bench at tt, sign-off run of
    // 2026-12-20), Icp 100 uA, Rp 6 kohm and Cr 2.5 pF (design values,
    // datasheet section 2); linear over 0.15 V and limited at 8% of f, the
    // plan's values (architecture section 2), not measured
    localparam real KV_PER_V        = 0.536;
    localparam real ICP_A           = 100e-6;
    localparam real RP_OHM          = 6000.0;
    localparam real CR_F            = 2.5e-12;
    localparam real LINEAR_V        = 0.15;
    localparam real LIMIT_FRACTION  = 0.08;
    // divider: first edge N + 0.3 ring cycles after release (dividers bench,
    // design faults section 2); sense flop settles 0.44 to 0.66 ns after the
    // later edge (detector sweep at tt of 2026-12-20, design review R6)
    localparam real LATENCY_CYCLES  = 0.3;
    localparam real SENSE_NS        = 0.55;
    localparam real REF_PERIOD_NS   = 20.0;

    localparam real GAIN            = ICP_A * RP_OHM * KV_PER_V;
    localparam real LINEAR_NS       = LINEAR_V * CR_F / ICP_A * 1e9;

    // -------------------------------------------------------------------------
    // Conditions set by the testbench
    // -------------------------------------------------------------------------
    real    scale          = 1.0;
    real    dac_span       = DAC_SPAN;
    real    gain_scale     = 1.0;
    real    drift          = 0.0;
    real    forced_hz      = 0.0;
    int     gap_band       = 99;
    real    gap_factor     = 1.0;
    bit     ref_on         = 1'b1;
    int     ref_skip       = 0;
    real    mon_phase_ns   = 3.0;
    bit     early_override = 1'b0;
    bit     early_forced   = 1'b0;

    // the loop model's ring law, set in place of the table above by the
    // temperature cases
    bit     law_on         = 1'b0;
    real    law_f0[4];
    real    law_band_c     = 0.0;
    real    law_span       = 0.0;
    real    law_slope      = 0.0;
    real    law_delay_s    = 0.0;

    // -------------------------------------------------------------------------
    // Observed by the testbench
    // -------------------------------------------------------------------------
    real    last_ref_ns    = 0.0;
    real    last_error_ns  = 0.0;
    int     ref_edges      = 0;
    int     fb_edges       = 0;

    real    next_fb_ns;
    int     pfd_state      = 0;
    real    pfd_start_ns   = 0.0;
    bit     decision       = 1'b0;
    int     period_fives   = 0;
    int     release_fives  = -1;

    function automatic real law_hz(input int at_range, input int at_band, input real at_code);
        real base;
        base = law_f0[at_range] * (1.0 + law_span * (1.0 + law_slope * real'(at_band)) * at_code / 255.0)
               / (1.0 + law_band_c * real'(at_band));
        return base / (1.0 + law_delay_s * base);
    endfunction

    function automatic real ring_hz();
        real f;
        if (forced_hz > 0.0)
            return forced_hz;
        if (law_on)
            return law_hz(int'(range), int'(band), real'(code)) * scale * (1.0 + drift);
        f = BAND0_HZ * (RANGE_RATIO ** (real'(range) - 2.0)) * (1.0 + dac_span * real'(code) / 255.0)
            / (1.0 + BAND_FACTOR * real'(band)) * scale * (1.0 + drift);
        if (band >= gap_band)
            f = f * gap_factor;
        return f;
    endfunction

    // ring at any setting, for the testbench's expectations
    function automatic real table_hz(input int at_range, input int at_band, input real at_code);
        real f;
        if (law_on)
            return law_hz(at_range, at_band, at_code) * scale;
        f = BAND0_HZ * (RANGE_RATIO ** (real'(at_range) - 2.0)) * (1.0 + dac_span * at_code / 255.0)
            / (1.0 + BAND_FACTOR * real'(at_band)) * scale;
        if (at_band >= gap_band)
            f = f * gap_factor;
        return f;
    endfunction

    // FB edge shift for a pump pulse of width ns: linear until vctrl leaves
    // the transconductor's range, then at its limit
    function automatic real correction_ns(input real width_ns);
        if (width_ns <= LINEAR_NS)
            return GAIN * gain_scale * width_ns;
        return GAIN * gain_scale * LINEAR_NS + LIMIT_FRACTION * (width_ns - LINEAR_NS);
    endfunction

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------
    initial ref_clk = 1'b0;

    // Clock gate as the kit's dlclkp: the enable passes its latch while the
    // reference is low, and the PFD's reference is the AND of the two.
    logic enable_latched = 1'b1;

    always @(ref_clk or ref_en)
        if (ref_clk === 1'b0)
            enable_latched = ref_en;

    assign ref_gated = ref_clk & enable_latched;

    always begin
        #(REF_PERIOD_NS / 2.0);
        if (ref_on && ref_skip == 0) begin
            ref_clk = 1'b1;
            if (enable_latched === 1'b1)
                ref_edge();
        end else if (ref_skip > 0) begin
            ref_skip = ref_skip - 1;
        end
        #(REF_PERIOD_NS / 2.0);
        ref_clk = 1'b0;
    end

    task automatic ref_edge();
        last_ref_ns = $realtime;
        ref_edges   = ref_edges + 1;
        if (fb_rst)
            return;
        if (pfd_state == 0) begin
            pfd_state    = 1;
            pfd_start_ns = $realtime;
        end else if (pfd_state == -1) begin
            last_error_ns = pfd_start_ns - $realtime;
            if (!park)
                next_fb_ns = next_fb_ns + correction_ns($realtime - pfd_start_ns);
            pfd_state = 0;
            decide(1'b0);
        end
    endtask

    task automatic decide(input bit ref_first);
        decision = ref_first;
        early <= #(SENSE_NS) early_override ? early_forced : ref_first;
    endtask

    initial early = 1'b0;

    always @(early_override or early_forced)
        if (early_override)
            early = early_forced;

    // -------------------------------------------------------------------------
    // Feedback divider
    // -------------------------------------------------------------------------
    // Pulse swallow as the transistor counters: a period is P prescaler
    // cycles, by 5 while the swallow count loaded with S lasts and by 4 after
    // it. Both counts load at the release and at each FB edge.
    task automatic count_period(output int cycles, output int fives);
        int program_count;
        int swallow_count;
        program_count = int'(p);
        swallow_count = int'(s);
        // a 3-bit program count loaded with 0 runs through 8
        if (program_count == 0)
            program_count = 8;
        cycles = 0;
        fives  = 0;
        while (program_count > 0) begin
            if (swallow_count > 0) begin
                cycles        = cycles + 5;
                fives         = fives + 1;
                swallow_count = swallow_count - 1;
            end else begin
                cycles = cycles + 4;
            end
            program_count = program_count - 1;
        end
    endtask

    // A rise of fb_rst or mon_rst starts a new generation. The generator of
    // the old one sleeps at most WAKE_NS, shorter than the two-cycle fb_rst
    // pulse, so it always leaves before the next release.
    localparam real WAKE_NS = 10.0;

    int  fb_generation       = 0;
    int  released_generation = -1;
    int  mon_generation      = 0;
    real released_ns         = 0.0;

    initial fb = 1'b0;

    always @(posedge fb_rst) begin
        fb_generation = fb_generation + 1;
        fb            = 1'b0;
        pfd_state     = 0;
    end

    // the release time and its generation are set together, so the generator
    // never starts from the release before
    always @(negedge fb_rst) begin
        released_ns         = $realtime;
        released_generation = fb_generation;
    end

    // sleep until a time, waking to see whether the generation has ended
    task automatic sleep_until(input real until_ns, input int generation);
        real left_ns;
        left_ns = until_ns - $realtime;
        // waits shorter than the 1 ps resolution would round to zero and spin
        while (left_ns > 0.0006 && generation == fb_generation) begin
            #(left_ns < WAKE_NS ? left_ns : WAKE_NS);
            left_ns = until_ns - $realtime;
        end
    endtask

    always begin : feedback
        int generation;
        int cycles;
        wait (fb_rst === 1'b0 && released_generation == fb_generation);
        generation = fb_generation;
        count_period(cycles, period_fives);
        release_fives = period_fives;
        next_fb_ns = released_ns + (real'(cycles) + LATENCY_CYCLES) / ring_hz() * 1e9;
        while (generation == fb_generation) begin
            // DN pulses move next_fb_ns later while the generator sleeps
            sleep_until(next_fb_ns, generation);
            while (generation == fb_generation && next_fb_ns - $realtime > 0.0006)
                sleep_until(next_fb_ns, generation);
            if (generation != fb_generation)
                break;
            fb       = 1'b1;
            fb_edges = fb_edges + 1;
            count_period(cycles, period_fives);
            next_fb_ns = $realtime + real'(cycles) / ring_hz() * 1e9;
            if (pfd_state == 0) begin
                pfd_state    = -1;
                pfd_start_ns = $realtime;
            end else if (pfd_state == 1) begin
                last_error_ns = $realtime - pfd_start_ns;
                if (!park)
                    next_fb_ns = next_fb_ns - correction_ns($realtime - pfd_start_ns);
                pfd_state = 0;
                decide(1'b1);
            end
            sleep_until($realtime + (next_fb_ns - $realtime) / 2.0, generation);
            fb = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Divide-by-32
    // -------------------------------------------------------------------------
    initial mon = 1'b0;

    always @(posedge mon_rst) begin
        mon_generation = mon_generation + 1;
        mon            = 1'b0;
    end

    // mon_rst stays high for the whole of BIAS, far longer than a half period
    always begin : divide_32
        int generation;
        wait (mon_rst === 1'b0);
        generation = mon_generation;
        #(mon_phase_ns);
        while (generation == mon_generation) begin
            mon = 1'b1;
            #(16.0 / ring_hz() * 1e9);
            if (generation != mon_generation)
                break;
            mon = 1'b0;
            #(16.0 / ring_hz() * 1e9);
        end
        mon = 1'b0;
    end

endmodule
