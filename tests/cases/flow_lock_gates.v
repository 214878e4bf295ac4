// =============================================================================
// flow_lock_gates.v    four closed clock gates and a free flop
// =============================================================================
module lock_gates (ref_clk, rst_n, early, fb, mon, q);
  input ref_clk;
  input rst_n;
  input early;
  input fb;
  input mon;
  output [5:0] q;
  wire register_clk;
  wire search_clk;
  wire test_clk;
  wire window_clk;

  sky130_fd_sc_hd__dlclkp_1 \register_block.gate.gate  (.CLK(ref_clk), .GATE(early), .GCLK(register_clk));
  sky130_fd_sc_hd__dlclkp_1 \search.gate.gate  (.CLK(ref_clk), .GATE(early), .GCLK(search_clk));
  sky130_fd_sc_hd__dlclkp_1 \test.gate.gate  (.CLK(ref_clk), .GATE(early), .GCLK(test_clk));
  sky130_fd_sc_hd__dlclkp_1 \window.gate.gate  (.CLK(ref_clk), .GATE(early), .GCLK(window_clk));

  sky130_fd_sc_hd__dfrtp_1 behind_register (.CLK(register_clk), .D(rst_n), .RESET_B(rst_n), .Q(q[0]));
  sky130_fd_sc_hd__dfrtp_1 behind_search (.CLK(search_clk), .D(rst_n), .RESET_B(rst_n), .Q(q[1]));
  sky130_fd_sc_hd__dfrtp_1 behind_test (.CLK(test_clk), .D(rst_n), .RESET_B(rst_n), .Q(q[2]));
  sky130_fd_sc_hd__dfrtp_1 behind_window (.CLK(window_clk), .D(rst_n), .RESET_B(rst_n), .Q(q[3]));
  sky130_fd_sc_hd__dfrtp_1 free (.CLK(ref_clk), .D(rst_n), .RESET_B(rst_n), .Q(q[4]));
  sky130_fd_sc_hd__dfrtp_1 on_fb (.CLK(fb), .D(rst_n), .RESET_B(rst_n), .Q(q[5]));
endmodule
