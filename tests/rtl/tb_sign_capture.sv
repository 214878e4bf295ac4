// =============================================================================
// tb_sign_capture.sv   self-checking bench of the falling-edge sign capture
// =============================================================================

`timescale 1ns / 1ps

module tb_sign_capture;

    localparam real PERIOD = 20.0;

    logic ref_clk = 1'b0;
    logic rst_n   = 1'b1;
    logic early   = 1'b1;
    logic sign;

    int passed = 0;
    int failed = 0;

    sign_capture dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .early   (early),
        .sign    (sign)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    task automatic check(input bit condition, input string label);
        if (condition) begin
            passed++;
            $display("PASS %s", label);
        end else begin
            failed++;
            $display("FAIL %s (early %b, sign %b at %0t)", label, early, sign, $time);
        end
    endtask

    logic value;
    logic previous;
    int   wrong_before;
    int   wrong_after;
    int   changes;

    initial begin
        #1 rst_n = 1'b0;
        #0.1 check(sign === 1'b0, "reset clears the captured sign");
        @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // ---------------------------------------------------------------------
        // Decision changing just after the rising edge
        // ---------------------------------------------------------------------
        wrong_before = 0;
        wrong_after  = 0;
        changes      = 0;
        value = 1'b0;
        for (int cycle = 0; cycle < 16; cycle++) begin
            @(posedge ref_clk);
            previous = sign;
            #0.2 early = value;
            #(PERIOD / 2 - 0.4);
            if (sign !== previous) wrong_before++;
            @(negedge ref_clk);
            #0.1;
            if (sign !== value) wrong_after++;
            if (value !== previous) changes++;
            value = (cycle % 3 == 1) ? sign : !sign;
        end
        check(wrong_before == 0, "sign unchanged until the falling edge");
        check(wrong_after == 0, "sign follows early at the falling edge");
        check(changes >= 8, $sformatf("%0d changes of early exercised", changes));

        // ---------------------------------------------------------------------
        // Decision changing just after the falling edge
        // ---------------------------------------------------------------------
        @(negedge ref_clk);
        early = 1'b1;
        @(negedge ref_clk);
        #0.2 early = 1'b0;
        @(posedge ref_clk);
        #0.1 check(sign === 1'b1, "change after the falling edge not taken at the rising edge");
        @(negedge ref_clk);
        #0.1 check(sign === 1'b0, "change taken at the next falling edge");

        // ---------------------------------------------------------------------
        // Asynchronous reset
        // ---------------------------------------------------------------------
        early = 1'b1;
        @(negedge ref_clk);
        #3 rst_n = 1'b0;
        #0.1 check(sign === 1'b0, "asynchronous reset");

        $display("sign_capture: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
