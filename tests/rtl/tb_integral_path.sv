// =============================================================================
// tb_integral_path.sv  self-checking bench of the integral accumulator
// =============================================================================

`timescale 1ns / 1ps

module tb_integral_path;

    localparam real PERIOD = 20.0;
    localparam int  ONE    = 1024;
    localparam int  TOP    = 18'h3ffff;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        enable  = 1'b0;
    logic        hold    = 1'b0;
    logic        load    = 1'b0;
    logic [7:0]  preset_code = 8'd0;
    logic        early   = 1'b0;
    logic [3:0]  step_select = 4'd10;
    logic [3:0]  run_select  = 4'd0;
    logic        run_split   = 1'b0;
    logic        run_early   = 1'b0;
    logic        take_back   = 1'b0;
    logic [3:0]  run_step_select;
    logic [17:0] accumulator;
    logic [7:0]  code;

    int passed = 0;
    int failed = 0;

    integral_path dut (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .enable          (enable),
        .hold            (hold),
        .load            (load),
        .preset_code     (preset_code),
        .early           (early),
        .step_select     (step_select),
        .run_step_select (run_step_select),
        .run_early       (run_early),
        .take_back       (take_back),
        .accumulator     (accumulator),
        .code            (code)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // the run's step is the plain one unless a case splits them
    assign run_step_select = run_split ? run_select : step_select;

    task automatic check(input bit condition, input string label);
        if (condition) begin
            passed++;
            $display("PASS %s", label);
        end else begin
            failed++;
            $display("FAIL %s (accumulator %0d.%0d/1024, code %0d)",
                     label, accumulator >> 10, accumulator & 10'h3ff, code);
        end
    endtask

    // inputs change on the falling edge, away from the active edge
    task automatic cycles(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    task automatic preset(input logic [7:0] value);
        load = 1'b1;
        preset_code = value;
        cycles(1);
        load = 1'b0;
    endtask

    task automatic walk(input logic direction, input logic [3:0] select, input int count);
        early = direction;
        step_select = select;
        enable = 1'b1;
        cycles(count);
        enable = 1'b0;
    endtask

    int         sum;
    int         wrong;
    int         low_count;
    int         high_count;
    int         expected;
    logic [7:0] held_code;
    real        mean;
    real        target;

    initial begin
        // ---------------------------------------------------------------------
        // Reset and load
        // ---------------------------------------------------------------------
        cycles(2);
        check(accumulator == 128 * ONE && code == 8'd128, "reset to code 128");
        rst_n = 1'b1;
        cycles(2);
        check(accumulator == 128 * ONE && code == 8'd128, "disabled accumulator stays at 128");

        preset(8'd100);
        check(accumulator == 100 * ONE && code == 8'd100, "load 100 with zero fraction");

        // ---------------------------------------------------------------------
        // Steps with a known count
        // ---------------------------------------------------------------------
        walk(1'b1, 4'd10, 5);
        check(accumulator == 105 * ONE && code == 8'd105, "5 steps up of 1 LSB give 105");
        walk(1'b0, 4'd10, 8);
        check(accumulator == 97 * ONE && code == 8'd97, "8 steps down of 1 LSB give 97");
        walk(1'b1, 4'd12, 3);
        check(accumulator == 109 * ONE && code == 8'd109, "3 steps up of 4 LSB give 109");
        walk(1'b0, 4'd0, 1000);
        check(accumulator == 109 * ONE - 1000, "1000 steps down of 1/1024 LSB");

        // ---------------------------------------------------------------------
        // Step sizes
        // ---------------------------------------------------------------------
        for (int select = 0; select < 16; select++) begin
            expected = 1 << ((select > 12) ? 12 : select);
            preset(8'd100);
            walk(1'b1, select[3:0], 1);
            check(accumulator == 100 * ONE + expected,
                  $sformatf("step select %0d up by %0d/1024", select, expected));
            walk(1'b0, select[3:0], 2);
            check(accumulator == 100 * ONE - expected,
                  $sformatf("step select %0d down by %0d/1024", select, expected));
        end

        // ---------------------------------------------------------------------
        // Upper rail
        // ---------------------------------------------------------------------
        preset(8'd255);
        walk(1'b1, 4'd9, 1);
        check(accumulator == 255 * ONE + 512, "255 plus one half");
        wrong = 0;
        repeat (64) begin
            cycles(1);
            if (code != 8'd255) wrong++;
        end
        check(wrong == 0, "255 plus one half shapes to 255 with no wrap");

        early = 1'b1;
        step_select = 4'd12;
        enable = 1'b1;
        wrong = 0;
        repeat (64) begin
            cycles(1);
            if (code != 8'd255) wrong++;
        end
        enable = 1'b0;
        check(accumulator == TOP, "accumulator saturates at 255 + 1023/1024");
        check(wrong == 0, "code stays 255 while pushed into the upper rail");

        walk(1'b0, 4'd0, 1);
        check(accumulator == TOP - 1, "one fine step down leaves the upper rail");

        // ---------------------------------------------------------------------
        // Lower rail
        // ---------------------------------------------------------------------
        preset(8'd1);
        walk(1'b0, 4'd9, 1);
        check(accumulator == 512, "one half above the lower rail");
        wrong = 0;
        early = 1'b0;
        step_select = 4'd12;
        enable = 1'b1;
        repeat (64) begin
            cycles(1);
            if (code != 8'd0) wrong++;
        end
        enable = 1'b0;
        check(accumulator == 0, "accumulator saturates at 0");
        check(wrong == 0, "code stays 0 while pushed into the lower rail");
        walk(1'b0, 4'd0, 1);
        check(accumulator == 0 && code == 8'd0, "fine step down at 0 does not wrap");
        walk(1'b1, 4'd0, 1);
        check(accumulator == 1, "one fine step up leaves the lower rail");

        // ---------------------------------------------------------------------
        // Shaped mean
        // ---------------------------------------------------------------------
        // 100 + 307/1024 built from single steps of 256, 32, 16, 2 and 1
        preset(8'd100);
        walk(1'b1, 4'd8, 1);
        walk(1'b1, 4'd5, 1);
        walk(1'b1, 4'd4, 1);
        walk(1'b1, 4'd1, 1);
        walk(1'b1, 4'd0, 1);
        check(accumulator == 100 * ONE + 307, "accumulator at 100 + 307/1024");
        sum = 0;
        low_count = 0;
        high_count = 0;
        repeat (1024) begin
            cycles(1);
            sum += code;
            if (code == 8'd100) low_count++;
            if (code == 8'd101) high_count++;
        end
        mean = sum / 1024.0;
        target = 100.0 + 307.0 / 1024.0;
        $display("shaped mean %.6f against %.6f", mean, target);
        check(low_count + high_count == 1024, "shaped code only 100 or 101");
        check(mean > target - 1.0 / 256 && mean < target + 1.0 / 256,
              "shaped mean within 1/256 LSB of 100 + 307/1024");

        preset(8'd254);
        walk(1'b1, 4'd9, 1);
        walk(1'b1, 4'd8, 1);
        walk(1'b1, 4'd6, 1);
        sum = 0;
        wrong = 0;
        repeat (1024) begin
            cycles(1);
            sum += code;
            if (code != 8'd254 && code != 8'd255) wrong++;
        end
        mean = sum / 1024.0;
        target = 254.0 + 832.0 / 1024.0;
        $display("shaped mean %.6f against %.6f", mean, target);
        check(wrong == 0 && mean > target - 1.0 / 256 && mean < target + 1.0 / 256,
              "shaped mean within 1/256 LSB of 254 + 832/1024");

        // ---------------------------------------------------------------------
        // Run step: a sign with the run takes it, a reversed sign the plain step
        // ---------------------------------------------------------------------
        run_split  = 1'b1;
        run_select = 4'd10;
        run_early  = 1'b1;
        preset(8'd100);
        walk(1'b1, 4'd4, 1);
        check(accumulator == 100 * ONE + 1024, "up with an early run takes the run step");
        walk(1'b0, 4'd4, 1);
        check(accumulator == 100 * ONE + 1024 - 16, "down against an early run takes the plain step");
        run_early = 1'b0;
        preset(8'd100);
        walk(1'b0, 4'd4, 1);
        check(accumulator == 100 * ONE - 1024, "down with a late run takes the run step");
        walk(1'b1, 4'd4, 1);
        check(accumulator == 100 * ONE - 1024 + 16, "up against a late run takes the plain step");

        // a reversal of a geared run also takes back three of the run's steps
        take_back = 1'b1;
        run_select = 4'd7;
        run_early  = 1'b1;
        preset(8'd100);
        walk(1'b1, 4'd4, 1);
        check(accumulator == 100 * ONE + 128, "up with a geared early run takes the run step alone");
        walk(1'b0, 4'd4, 1);
        check(accumulator == 100 * ONE + 128 - 16 - 3 * 128, "down against a geared early run takes back three run steps");
        run_early = 1'b0;
        preset(8'd100);
        walk(1'b1, 4'd4, 1);
        check(accumulator == 100 * ONE + 16 + 3 * 128, "up against a geared late run takes back three run steps");
        take_back = 1'b0;
        run_split = 1'b0;

        // ---------------------------------------------------------------------
        // Hold and load
        // ---------------------------------------------------------------------
        preset(8'd100);
        walk(1'b1, 4'd8, 1);
        cycles(3);
        hold = 1'b1;
        cycles(1);
        held_code = code;
        early = 1'b1;
        step_select = 4'd12;
        enable = 1'b1;
        wrong = 0;
        repeat (32) begin
            cycles(1);
            if (code != held_code || accumulator != 100 * ONE + 256) wrong++;
        end
        check(wrong == 0, "hold freezes accumulator and shaped code");
        load = 1'b1;
        preset_code = 8'd60;
        cycles(1);
        load = 1'b0;
        check(accumulator == 60 * ONE && code == 8'd60, "load wins over hold");
        cycles(4);
        check(accumulator == 60 * ONE && code == 8'd60, "held after load");
        hold = 1'b0;
        cycles(1);
        check(accumulator == 64 * ONE && code == 8'd64, "integrates after hold");
        enable = 1'b0;

        // asynchronous reset in the middle of a cycle
        #3 rst_n = 1'b0;
        #1 check(accumulator == 128 * ONE && code == 8'd128, "asynchronous reset");

        $display("integral_path: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
