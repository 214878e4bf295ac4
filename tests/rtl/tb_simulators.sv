// =============================================================================
// tb_simulators.sv     pll_logic trace for the Icarus and Verilator match
// =============================================================================

`timescale 1ns / 1ps

module tb_simulators;

    logic        ref_clk = 1'b0;
    logic        ref_on  = 1'b1;
    logic        rst_n   = 1'b1;
    logic        early   = 1'b0;
    logic        fb      = 1'b0;
    logic        mon     = 1'b0;
    logic [3:0]  addr    = 4'd3;
    logic [15:0] wdata   = 16'd0;
    logic        we      = 1'b0;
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
    logic        enable_latched = 1'b1;
    logic [31:0] noise = 32'd1;
    int          cycle = 0;

    pll_logic dut (.*);

    // reference gate, latch transparent while the reference is low
    always @(ref_clk or ref_en)
        if (!ref_clk)
            enable_latched = ref_en;

    assign ref_gated = ref_clk & enable_latched;

    // FB and MON edges never fall on a REF edge, so no result hangs on event order
    always #10 ref_clk = ref_on ? ~ref_clk : 1'b0;

    initial begin
        #0.37;
        forever #9.85 fb = fb_rst ? 1'b0 : ~fb;
    end

    initial begin
        #0.11;
        forever #15.55 mon = ~mon;
    end

    always @(posedge ref_clk) begin
        #3;
        noise = noise * 32'd1103515245 + 32'd12345;
        early = noise[16];
    end

    always @(posedge ref_clk) begin
        #1;
        cycle++;
        $display("trace %0d %h %h %h %h %b %b %h %h %b %b %b %b %b %b %b %h", cycle, code, band, range, pump_range, park,
                 fb_rst, p, s, fast, pd_n, out_en, mon_rst, lock, ref_lost, fail, rdata);
    end

    // a write of N, a reference dropout and a second write
    initial begin
        #1 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        #30000;
        @(negedge ref_clk);
        addr = 4'd0; wdata = 16'd23; we = 1'b1;
        @(negedge ref_clk);
        we = 1'b0; addr = 4'd3;
        #20000;
        ref_on = 1'b0;
        #3000;
        ref_on = 1'b1;
        #20000;
        @(negedge ref_clk);
        addr = 4'd0; wdata = 16'd25; we = 1'b1;
        @(negedge ref_clk);
        we = 1'b0; addr = 4'd5;
        #10000;
        $display("tb_simulators: done");
        $finish;
    end

endmodule
