// =============================================================================
// adamant_pkg.sv       state codes and constants shared by the logic
// =============================================================================

package adamant_pkg;

    // a top such as loop_core uses none of them
    /* verilator lint_off UNUSEDPARAM */

    // sequencer states, read back in status bits 3:0
    localparam logic [3:0] BIAS     = 4'd0;
    localparam logic [3:0] RANGE    = 4'd1;
    localparam logic [3:0] SEARCH   = 4'd2;
    localparam logic [3:0] ACQUIRE  = 4'd3;
    localparam logic [3:0] TRACK    = 4'd4;
    localparam logic [3:0] FREEZE   = 4'd5;
    localparam logic [3:0] REALIGN  = 4'd6;
    localparam logic [3:0] FAIL     = 4'd7;
    localparam logic [3:0] SELFTEST = 4'd8;

    // ring presets
    localparam logic [7:0] MID_CODE      = 8'd128;
    localparam logic [3:0] MID_BAND      = 4'd8;
    localparam logic [1:0] DEFAULT_RANGE = 2'd1;

    // DAC rail zones
    localparam logic [7:0] ZONE_LOW  = 8'd8;
    localparam logic [7:0] ZONE_HIGH = 8'd247;

    // feedback ratio N
    localparam logic [4:0] N_MINIMUM = 5'd16;
    localparam logic [4:0] N_MAXIMUM = 5'd24;
    localparam logic [4:0] N_RESET   = 5'd20;

    /* verilator lint_on UNUSEDPARAM */

endpackage
