// =============================================================================
// tb_loop_core.sv      self-checking bench of the first-loop logic
// =============================================================================

`timescale 1ns / 1ps

module tb_loop_core;

    localparam real PERIOD = 20.0;

    logic       ref_clk         = 1'b0;
    logic       rst_n           = 1'b1;
    logic       early           = 1'b0;
    logic [4:0] n               = 5'd20;
    logic [3:0] step_select     = 4'd10;
    logic [7:0] preset_code     = 8'd90;
    logic [3:0] preset_band     = 4'd5;
    logic [1:0] preset_range    = 2'd2;
    logic       park_request    = 1'b1;
    logic       realign_request = 1'b1;
    logic [7:0] code;
    logic [3:0] band;
    logic [1:0] range;
    logic       park;
    logic       fb_rst;
    logic [2:0] p;
    logic [2:0] s;
    logic       n_refused;

    int passed = 0;
    int failed = 0;

    loop_core dut (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .early           (early),
        .n               (n),
        .step_select     (step_select),
        .preset_code     (preset_code),
        .preset_band     (preset_band),
        .preset_range    (preset_range),
        .park_request    (park_request),
        .realign_request (realign_request),
        .code            (code),
        .band            (band),
        .range           (range),
        .park            (park),
        .fb_rst          (fb_rst),
        .p               (p),
        .s               (s),
        .n_refused       (n_refused)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    wire [26:0] outputs = {code, band, range, park, fb_rst, p, s, n_refused};

    task automatic check(input bit condition, input string label);
        if (condition) begin
            passed++;
            $display("PASS %s", label);
        end else begin
            failed++;
            $display("FAIL %s (code %0d, park %b, fb_rst %b at %0t)", label, code, park, fb_rst, $time);
        end
    endtask

    // sample 1 ns after the rising edge, where the sense flop would also resolve
    task automatic after_edge(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    int         unknown_count = 0;
    bit         watching      = 1'b0;
    int         wrong;
    int         start_code;
    logic [7:0] last_code;
    logic [7:0] code_before;

    always @(posedge ref_clk) begin
        #0.5;
        if (watching && $isunknown(outputs)) unknown_count++;
    end

    initial begin
        // ---------------------------------------------------------------------
        // Reset
        // ---------------------------------------------------------------------
        #1 rst_n = 1'b0;
        #1 check(!$isunknown(outputs), "no unknown output in reset");
        check(code == 8'd128 && band == 4'd8 && range == 2'd1 && park && fb_rst &&
              p == 3'd5 && s == 3'd0 && !n_refused, "reset values");
        after_edge(2);
        check(code == 8'd128 && park && fb_rst, "reset holds through clock edges");
        #3 rst_n = 1'b1;
        watching = 1'b1;

        // ---------------------------------------------------------------------
        // Realign with the pump parked
        // ---------------------------------------------------------------------
        after_edge(1);
        check(code == 8'd90 && band == 4'd5 && range == 2'd2, "presets registered, code loaded");
        wrong = 0;
        repeat (4) begin
            early = !early;
            after_edge(1);
            if (code != 8'd90 || !park || !fb_rst) wrong++;
        end
        check(wrong == 0, "code held at preset while realigning");

        @(negedge ref_clk);
        realign_request = 1'b0;
        #5 check(fb_rst == 1'b1, "fb_rst stays high until the rising edge");
        after_edge(1);
        check(fb_rst == 1'b0, "fb_rst released on the rising edge");
        early = 1'b1;
        after_edge(4);
        check(code == 8'd90 && park, "code held while parked");

        @(negedge ref_clk);
        park_request = 1'b0;
        after_edge(1);
        check(park == 1'b0 && code == 8'd90, "park released on the rising edge");
        after_edge(1);
        check(code == 8'd91, "first step after the park is released");

        // ---------------------------------------------------------------------
        // Step direction
        // ---------------------------------------------------------------------
        start_code = code;
        after_edge(8);
        check(code == start_code + 8, "early high walks the code up by 1 LSB a cycle");
        early = 1'b0;
        after_edge(1);
        check(code == start_code + 7, "decision after a rising edge moves the code at the next one");
        after_edge(12);
        check(code == start_code - 5, "early low walks the code down by 1 LSB a cycle");
        step_select = 4'd12;
        after_edge(2);
        check(code == start_code - 13, "step select 12 moves the code by 4 LSB");
        step_select = 4'd10;

        // ---------------------------------------------------------------------
        // Realign without park
        // ---------------------------------------------------------------------
        early = 1'b1;
        preset_code = 8'd200;
        @(negedge ref_clk);
        realign_request = 1'b1;
        after_edge(1);
        check(code == 8'd200 && fb_rst && !park, "realign loads the preset with the pump running");
        after_edge(2);
        check(code == 8'd200, "held during realign");
        @(negedge ref_clk);
        realign_request = 1'b0;
        after_edge(1);
        check(code == 8'd200 && !fb_rst, "release edge does not integrate");
        after_edge(1);
        check(code == 8'd200, "stale sign from before the realignment skipped");
        after_edge(1);
        check(code == 8'd201, "integrates from the second edge after release");

        // ---------------------------------------------------------------------
        // Decision changing at the capture edge
        // ---------------------------------------------------------------------
        wrong = 0;
        last_code = code;
        for (int cycle = 0; cycle < 32; cycle++) begin
            @(negedge ref_clk);
            early = (cycle % 5 == 2) ? early : !early;
            @(posedge ref_clk);
            #1;
            if (code != last_code + 8'd1 && code != last_code - 8'd1) wrong++;
            last_code = code;
        end
        check(wrong == 0, "code moves by exactly one step when early changes at the capture edge");

        // ---------------------------------------------------------------------
        // Divider ratio and park
        // ---------------------------------------------------------------------
        // a new N reaches the counters only under the realignment reset
        n = 5'd23;
        after_edge(2);
        check(p == 3'd5 && s == 3'd0 && !n_refused && !fb_rst, "N 23 held while the counters run");
        @(negedge ref_clk);
        realign_request = 1'b1;
        after_edge(2);
        check(p == 3'd5 && s == 3'd3 && fb_rst, "N 23 gives P 5 S 3 under fb_rst");
        n = 5'd26;
        after_edge(1);
        check(p == 3'd5 && s == 3'd3 && n_refused, "N 26 refused, ratio kept");
        n = 5'd16;
        after_edge(1);
        check(p == 3'd4 && s == 3'd0 && !n_refused && fb_rst, "N 16 gives P 4 S 0 under fb_rst");
        @(negedge ref_clk);
        realign_request = 1'b0;

        park_request = 1'b1;
        after_edge(1);
        code_before = code;
        check(park, "park follows its request");
        after_edge(4);
        check(code == code_before, "code held while parked");

        check(unknown_count == 0, $sformatf("no unknown output after reset (%0d seen)", unknown_count));

        $display("loop_core: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
