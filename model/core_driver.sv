// =============================================================================
// core_driver.sv       loop_core with presets for the loop model
// =============================================================================

module core_driver (
    input  logic [26:0] drive,
    output logic [22:0] levels
);

    localparam logic [15:0] RELEASE_CYCLE = 16'd3;

    logic        ref_clk;
    logic        rst_n;
    logic        early;
    logic [7:0]  preset_code;
    logic [3:0]  preset_band;
    logic [1:0]  preset_range;
    logic [4:0]  n;
    logic [3:0]  step_select;
    logic        stay_parked;
    logic [15:0] cycle;
    logic        realign_request;

    logic [7:0]  code;
    logic [3:0]  band;
    logic [1:0]  range;
    logic        park;
    logic        fb_rst;
    logic [2:0]  p;
    logic [2:0]  s;
    logic        fast;

    // vlnggen reorders ports, so every input arrives in one vector, MSB first
    assign {ref_clk, rst_n, early, preset_code, preset_band, preset_range, n, step_select, stay_parked} = drive;

    // -------------------------------------------------------------------------
    // Release after reset, as the transistor loop bench does
    // -------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= 16'd0;
        else if (cycle != 16'hffff)
            cycle <= cycle + 16'd1;
    end

    assign realign_request = cycle < RELEASE_CYCLE;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            fast <= 1'b1;
        else
            fast <= cycle + 16'd1 < RELEASE_CYCLE;
    end

    loop_core core (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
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

    assign levels = {code, band, range, park, fb_rst, p, s, fast};

endmodule
