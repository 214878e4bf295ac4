// =============================================================================
// logic_driver.sv      pll_logic with an N write for the loop model
// =============================================================================

module logic_driver (
    input  logic [9:0]  drive,
    output logic [30:0] levels
);

    localparam logic [3:0] ADDRESS_N      = 4'd0;
    localparam logic [3:0] ADDRESS_STATUS = 4'd3;
    localparam logic [4:0] RESET_N        = 5'd20;

    logic        ref_clk;
    logic        rst_n;
    logic        early;
    logic        fb;
    logic        mon;
    logic [4:0]  n;
    logic [1:0]  written;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;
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
    logic        enable_latched;

    // vlnggen reorders ports, so every input arrives in one vector, MSB first
    assign {ref_clk, rst_n, early, fb, mon, n} = drive;

    // -------------------------------------------------------------------------
    // N written once after reset, as software would
    // -------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            written <= 2'd0;
        else if (written != 2'd2)
            written <= written + 2'd1;
    end

    assign we    = (written == 2'd1) && (n != RESET_N);
    assign addr  = we ? ADDRESS_N : ADDRESS_STATUS;
    assign wdata = {11'd0, n};

    // The reference gate of the analog top, as its clock-gate cell: the
    // enable passes while the reference is low.
    always_latch
        if (!ref_clk)
            enable_latched = ref_en;

    assign ref_gated = ref_clk && enable_latched;

    pll_logic logic_top (.*);

    // The state is read through the status register, which the N write
    // borrows for one cycle in BIAS. out_en and mon_rst drive nothing in the
    // model and stay out: a vector over 32 bits comes out garbled.
    assign levels = {code, band, range, park, fb_rst, p, s, fast, pd_n,
                     lock, ref_lost, fail, we ? 4'd0 : rdata[3:0]};

endmodule
