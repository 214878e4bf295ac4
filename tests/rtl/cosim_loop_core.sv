// =============================================================================
// cosim_loop_core.sv   loop_core wrapper for the d_cosim smoke deck
// =============================================================================

// ivlng takes its tick from the root module's time unit. Without a timescale
// the unit is 1 s, and no output ever reaches the SPICE side.
`timescale 1ps / 1ps

module cosim_loop_core (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    output logic [7:0] code
);

    logic [7:0] preset_code = 8'd100;
    logic [3:0] step_select = 4'd10;
    logic [4:0] n           = 5'd20;
    logic [1:0] startup;
    logic       realign_request;

    // presets from plusargs given after the vvp file in sim_args
    initial begin
        if ($value$plusargs("preset_code=%d", preset_code))
            $display("cosim preset_code %0d", preset_code);
        if ($value$plusargs("step_select=%d", step_select))
            $display("cosim step_select %0d", step_select);
        if ($value$plusargs("n=%d", n))
            $display("cosim n %0d", n);
    end

    // realign for the first three edges after reset
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            startup <= 2'd0;
        else if (startup != 2'd3)
            startup <= startup + 2'd1;
    end

    assign realign_request = (startup != 2'd3);

    loop_core core (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .early           (early),
        .n               (n),
        .step_select     (step_select),
        .preset_code     (preset_code),
        .preset_band     (4'd8),
        .preset_range    (2'd1),
        .park_request    (1'b0),
        .realign_request (realign_request),
        .code            (code),
        .band            (),
        .range           (),
        .park            (),
        .fb_rst          (),
        .p               (),
        .s               (),
        .n_refused       ()
    );

endmodule
