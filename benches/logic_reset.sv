// =============================================================================
// logic_reset.sv       unknown outputs of pll_logic around reset
// =============================================================================

`timescale 1ns / 1ps

module logic_reset;

    localparam int OUTPUTS = 17;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        early   = 1'b0;
    logic        fb      = 1'b0;
    logic        mon     = 1'b0;
    logic [3:0]  addr    = 4'd0;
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

    pll_logic dut (.*);

    // reference gate, latch transparent while the reference is low
    always @(ref_clk or ref_en)
        if (!ref_clk)
            enable_latched = ref_en;

    assign ref_gated = ref_clk & enable_latched;

    // FB and MON run from time 0 at unrelated rates, as they can after power-up
    always #10.0  ref_clk = ~ref_clk;
    always #9.37  fb      = ~fb;
    always #15.91 mon     = ~mon;

    logic [OUTPUTS-1:0] unknown   = '0;
    logic [15:0]        addresses = '0;
    int                 checks    = 0;
    bit                 armed     = 1'b0;
    bit                 reading   = 1'b0;
    logic [31:0]        noise     = 32'd1;

    // any bit of an output that is x or z marks that output
    task automatic inspect();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(rdata), $isunknown(code), $isunknown(band), $isunknown(range),
               $isunknown(pump_range), $isunknown(park), $isunknown(fb_rst), $isunknown(p), $isunknown(s),
               $isunknown(fast), $isunknown(pd_n), $isunknown(out_en), $isunknown(mon_rst), $isunknown(lock),
               $isunknown(ref_lost), $isunknown(fail), $isunknown(ref_en)};
        if (now != '0 && (now & ~unknown) != '0)
            $display("FAIL unknown outputs %b at %0.3f ns", now, $realtime);
        unknown = unknown | now;
        checks++;
    endtask

    always @(ref_clk or fb or mon)
        if (armed)
            #0.5 inspect();

    // every address read once, with no write, between two REF edges
    task automatic read_all();
        reading = 1'b1;
        @(negedge ref_clk);
        we = 1'b0;
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            #0.5;
            if ($isunknown(rdata)) begin
                if (!addresses[address])
                    $display("FAIL unknown rdata %b at address %0d at %0.3f ns", rdata, address, $realtime);
                addresses[address] = 1'b1;
            end
            checks++;
        end
        reading = 1'b0;
    endtask

    // random register traffic and decisions between the resets
    always @(negedge ref_clk)
        if (!reading) begin
            noise = noise * 32'd1103515245 + 32'd12345;
            early = noise[16];
            we    = noise[20] && noise[21];
            addr  = noise[25:22];
            wdata = noise[15:0];
        end

    real lengths[6] = '{0.3, 4.7, 13.0, 20.0, 47.5, 133.1};
    real offsets[5] = '{0.1, 5.2, 9.95, 10.05, 17.3};

    initial begin
        #3.1;
        foreach (lengths[index]) begin
            foreach (offsets[offset]) begin
                @(posedge ref_clk);
                #(offsets[offset]);
                rst_n = 1'b0;
                armed = 1'b1;
                #(lengths[index]);
                rst_n = 1'b1;
                repeat (40 + 17 * offset) @(posedge ref_clk);
                read_all();
            end
        end
        $display("reset_unknowns = %0d", $countones(unknown) + $countones(addresses));
        $display("logic_reset: %0d checks, %0d outputs and %0d read addresses unknown", checks,
                 $countones(unknown), $countones(addresses));
        $finish;
    end

endmodule
