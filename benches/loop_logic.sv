// =============================================================================
// loop_logic.sv        loop_core driver for the transistor loop bench
// =============================================================================

// ivlng takes its time step from the root module's unit, so the unit must be set.
`timescale 1ps / 1ps

module loop_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    output logic [22:0] drive
);

    logic [7:0]  preset_code   = 8'd128;
    logic [3:0]  preset_band   = 4'd8;
    logic [1:0]  preset_range  = 2'd1;
    logic [4:0]  n             = 5'd20;
    logic [3:0]  step_select   = 4'd7;
    logic [15:0] release_cycle = 16'd3;
    logic        stay_parked   = 1'b0;
    logic [1:0]  bypass        = 2'd1;
    logic [15:0] cycle;
    logic        realign_request;
    logic        power_on = 1'b1;
    logic        reset_n;
    logic [22:0] levels;
    logic [22:0] start_levels;

    logic [7:0]  code;
    logic [3:0]  band;
    logic [1:0]  range;
    logic        park;
    logic        fb_rst;
    logic [2:0]  p;
    logic [2:0]  s;
    logic        fast;

    // -------------------------------------------------------------------------
    // Presets from sim_args
    // -------------------------------------------------------------------------
    initial begin
        void'($value$plusargs("preset_code=%d", preset_code));
        void'($value$plusargs("preset_band=%d", preset_band));
        void'($value$plusargs("preset_range=%d", preset_range));
        void'($value$plusargs("n=%d", n));
        void'($value$plusargs("step_select=%d", step_select));
        void'($value$plusargs("release_cycle=%d", release_cycle));
        void'($value$plusargs("stay_parked=%d", stay_parked));
        void'($value$plusargs("bypass=%d", bypass));
        $display("loop_logic code %0d band %0d range %0d n %0d step %0d release %0d parked %0d bypass %0d",
                 preset_code, preset_band, preset_range, n, step_select, release_cycle, stay_parked, bypass);
    end

    // -------------------------------------------------------------------------
    // Reset and realignment
    // -------------------------------------------------------------------------
    // The SPICE side holds every input at 0 from the start, so rst_n alone
    // never falls, and a fall at time 0 races the flops' sensitivity. The
    // pulse at 1 ps resets the logic before its outputs reach the bridges.
    initial begin
        #1 power_on = 1'b0;
        #1 power_on = 1'b1;
    end
    assign reset_n = rst_n && power_on;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            cycle <= 16'd0;
        else if (cycle != 16'hffff)
            cycle <= cycle + 16'd1;
    end

    assign realign_request = cycle < release_cycle;

    // Bias mirror filter bypass: 0 engaged from the operating point; 1 bypassed
    // while the codes settle after reset, as the start-up sequencer does, and
    // engaged one cycle before release; 2 bypassed throughout. Engaging the
    // filters moves the ring by about 0.1% and a filter engaged at the operating
    // point drifts by 0.05% in 100 ns, as it settles over microseconds to the
    // running ring, so a run of a few reference cycles from lock keeps them
    // bypassed.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            fast <= bypass != 2'd0;
        else
            fast <= bypass == 2'd2 || (bypass == 2'd1 && cycle + 16'd1 < release_cycle);
    end

    loop_core core (
        .ref_clk         (ref_clk),
        .rst_n           (reset_n),
        .early           (early),
        .n               (n),
        .step_select     (step_select),
        .preset_code     (preset_code),
        .preset_band     (preset_band),
        .preset_range    (preset_range),
        .park_request    (realign_request || stay_parked),
        .realign_request (realign_request),
        .code            (code),
        .band            (band),
        .range           (range),
        .park            (park),
        .fb_rst          (fb_rst),
        .p               (p),
        .s               (s),
        .n_refused       ()
    );

    // -------------------------------------------------------------------------
    // Levels at the operating point
    // -------------------------------------------------------------------------
    // ngspice takes every d_cosim output as 0 at the operating point. A bit
    // whose level there must be 1 leaves through a kit inverter instead of a
    // buffer, and is sent inverted here, so the circuit starts from its preset
    // state rather than settling from range 0 and code 0.
    // loop_core resets its code, band and range to 128, 8 and 1 and loads the
    // presets on the first REF edge. The outputs hold the start levels until
    // then, as a sequencer holds its codes: the 10 ns at the reset values had
    // kicked the DAC reference node, which then settled over 300 ns and moved
    // the ring by 0.7% during the run.
    assign levels       = {code, band, range, park, fb_rst, p, s, fast};
    assign start_levels = {preset_code, preset_band, preset_range, 1'b1, 1'b1, n[4:2], 1'b0, n[1:0], bypass != 2'd0};
    assign drive        = (cycle == 16'd0) ? 23'd0 : levels ^ start_levels;

endmodule
