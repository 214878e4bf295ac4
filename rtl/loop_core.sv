// =============================================================================
// loop_core.sv         first-loop logic on the reference clock
// =============================================================================

module loop_core (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic [4:0] n,
    input  logic [3:0] step_select,
    input  logic [7:0] preset_code,
    input  logic [3:0] preset_band,
    input  logic [1:0] preset_range,
    input  logic       park_request,
    input  logic       realign_request,
    output logic [7:0] code,
    output logic [3:0] band,
    output logic [1:0] range,
    output logic       park,
    output logic       fb_rst,
    output logic [2:0] p,
    output logic [2:0] s,
    output logic       n_refused
);

    localparam logic [7:0] RESET_CODE  = 8'd128;
    localparam logic [3:0] RESET_BAND  = 4'd8;
    localparam logic [1:0] RESET_RANGE = 2'd1;

    logic        sign;
    logic        realign_settle;
    logic        hold;
    logic [17:0] accumulator_unused;

    // -------------------------------------------------------------------------
    // Presets and pump control
    // -------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band           <= RESET_BAND;
            range          <= RESET_RANGE;
            park           <= 1'b1;
            fb_rst         <= 1'b1;
            realign_settle <= 1'b1;
        end else begin
            band           <= preset_band;
            range          <= preset_range;
            park           <= park_request;
            fb_rst         <= realign_request;
            realign_settle <= fb_rst;
        end
    end

    // The PFD is still in reset at the edge that releases fb_rst, so the sense
    // flop holds its decision from before the realignment for one more cycle.
    // That stale sign is skipped.
    assign hold = park || fb_rst || realign_settle;

    // -------------------------------------------------------------------------
    // Integral path
    // -------------------------------------------------------------------------
    sign_capture capture (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .early   (early),
        .sign    (sign)
    );

    integral_path #(
        .RESET_CODE (RESET_CODE)
    ) integral (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .enable          (1'b1),
        .hold            (hold),
        .load            (realign_request),
        .preset_code     (preset_code),
        .early           (sign),
        .step_select     (step_select),
        .run_step_select (step_select),
        .run_early       (1'b0),
        .take_back       (1'b0),
        .accumulator     (accumulator_unused),
        .code            (code)
    );

    // -------------------------------------------------------------------------
    // Divider ratio
    // -------------------------------------------------------------------------
    divider_ratio ratio (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .n       (n),
        .apply   (fb_rst && realign_request),
        .p       (p),
        .s       (s),
        .refused (n_refused)
    );

endmodule
