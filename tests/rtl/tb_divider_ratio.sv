// =============================================================================
// tb_divider_ratio.sv  self-checking bench of the N register decode
// =============================================================================

`timescale 1ns / 1ps

module tb_divider_ratio;

    localparam real PERIOD = 20.0;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic [4:0] n       = 5'd0;
    logic       apply   = 1'b1;
    logic [2:0] p;
    logic [2:0] s;
    logic       refused;

    int passed = 0;
    int failed = 0;

    divider_ratio dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .n       (n),
        .apply   (apply),
        .p       (p),
        .s       (s),
        .refused (refused)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    task automatic check(input bit condition, input string label);
        if (condition) begin
            passed++;
            $display("PASS %s", label);
        end else begin
            failed++;
            $display("FAIL %s (n %0d, p %0d, s %0d, refused %b)", label, n, p, s, refused);
        end
    endtask

    // values in the order applied, so each refusal follows a known good ratio
    int values[] = '{20, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 0, 31, 17, 15, 21, 0};
    int good_p;
    int good_s;
    int value;

    initial begin
        #1 rst_n = 1'b0;
        #1 check(p == 3'd5 && s == 3'd0 && refused == 1'b0, "reset ratio 20 accepted");
        rst_n = 1'b1;
        good_p = 5;
        good_s = 0;

        foreach (values[index]) begin
            value = values[index];
            @(negedge ref_clk);
            n = value;
            @(negedge ref_clk);
            if (value >= 16 && value <= 24) begin
                good_p = value / 4;
                good_s = value % 4;
                check(p == good_p && s == good_s && refused == 1'b0 && 4 * p + s == value,
                      $sformatf("N %0d gives P %0d S %0d", value, good_p, good_s));
            end else begin
                check(p == good_p && s == good_s && refused == 1'b1,
                      $sformatf("N %0d refused, P %0d S %0d kept", value, good_p, good_s));
            end
        end

        check(s[2] == 1'b0, "S high bit is 0");

        // a good value waits for apply, as the counters run while it is low
        @(negedge ref_clk);
        n = 5'd18;
        @(negedge ref_clk);
        check(p == 3'd4 && s == 3'd2 && refused == 1'b0, "N 18 gives P 4 S 2");
        apply = 1'b0;
        n = 5'd23;
        repeat (3) @(negedge ref_clk);
        check(p == 3'd4 && s == 3'd2 && refused == 1'b0, "N 23 held while apply is low");
        n = 5'd25;
        @(negedge ref_clk);
        check(p == 3'd4 && s == 3'd2 && refused == 1'b1, "N 25 refused while apply is low");
        n = 5'd23;
        apply = 1'b1;
        @(negedge ref_clk);
        check(p == 3'd5 && s == 3'd3 && refused == 1'b0, "N 23 applied with apply high");

        $display("divider_ratio: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
