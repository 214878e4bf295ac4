// =============================================================================
// logic_monitor.sv     monitor register error over 0.8 to 1.2 GHz
// =============================================================================

`timescale 1ns / 1ps

module logic_monitor;

    localparam real REF_PERIOD_NS = 20.0;
    localparam real REF_HZ        = 50e6;
    localparam int  WINDOW        = 2048;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        mon     = 1'b0;
    logic [3:0]  addr    = 4'd5;
    logic [15:0] rdata;
    logic        mon_rst;

    real ring_hz     = 1.0e9;
    real mon_phase   = 0.0;
    bit  mon_running = 1'b0;

    pll_logic dut (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .early    (1'b0),
        .fb       (1'b0),
        .mon      (mon),
        .addr     (addr),
        .wdata    (16'd0),
        .we       (1'b0),
        .rdata    (rdata),
        .code     (),
        .band     (),
        .range    (),
        .pump_range (),
        .park     (),
        .fb_rst   (),
        .p        (),
        .s        (),
        .fast     (),
        .pd_n     (),
        .out_en   (),
        .mon_rst  (mon_rst),
        .lock     (),
        .ref_lost  (),
        .fail      (),
        .ref_en    (),
        .ref_gated (ref_clk)
    );

    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

    // divide-by-32 of a ring at ring_hz, started at mon_phase after its reset
    always begin : divide_32
        wait (mon_running && mon_rst === 1'b0);
        #(mon_phase);
        forever begin
            mon = 1'b1;
            #(16.0e9 / ring_hz);
            mon = 1'b0;
            #(16.0e9 / ring_hz);
        end
    end

    always @(negedge mon_running) begin
        disable divide_32;
        mon = 1'b0;
    end

    int  failed   = 0;
    int  passed   = 0;
    real worst    = 0.0;
    real error_pct;
    real measured_hz;
    real phases[4] = '{0.37, 7.91, 13.03, 29.6};

    initial begin
        for (int point = 0; point <= 8; point++) begin
            foreach (phases[index]) begin
                ring_hz   = 0.8e9 + point * 0.05e9;
                mon_phase = phases[index] + point * 1.13;
                rst_n = 1'b0;
                mon_running = 1'b0;
                #(3.3 + index * 4.1);
                rst_n = 1'b1;
                mon_running = 1'b1;

                // the first window holds BIAS, with the divider in reset
                repeat (2 * WINDOW + 4) @(posedge ref_clk);
                #1;
                measured_hz = real'(rdata[11:0]) * 32.0 * REF_HZ / WINDOW;
                error_pct   = 100.0 * (measured_hz - ring_hz) / ring_hz;
                if (error_pct < 0.0)
                    error_pct = -error_pct;
                if (error_pct > worst)
                    worst = error_pct;
                if (rdata[15:12] == 4'd0 && error_pct < 1.0) begin
                    passed++;
                end else begin
                    failed++;
                    $display("FAIL monitor at %0.3f GHz reads %0d (%0.3f%%)", ring_hz / 1e9, rdata[11:0], error_pct);
                end
                $display("INFO monitor %0.3f GHz phase %0.2f ns count %0d error %0.4f%%", ring_hz / 1e9,
                         mon_phase, rdata[11:0], error_pct);
            end
        end
        $display("monitor_error_pct = %0.4f", worst);
        $display("logic_monitor: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
