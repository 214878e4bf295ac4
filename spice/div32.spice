* =============================================================================
* div32.spice          TSPC ripple divide-by-32
* =============================================================================

* -----------------------------------------------------------------------------
* Toggle stage, q inverts on each rising clock, rst clears q
* -----------------------------------------------------------------------------
.subckt div32_stage vdd vss clk rst rstn q
x1n         s1      q       vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 85 ps tt, 105 ss into 5 fF
x1r         s1      rst     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x1p         p0      q       vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
x1s         p1      rst     p0      vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
x1c         s1      clk     p1      vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
x2p         s2      clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 55 ps tt, 65 ss into 5 fF
x2r         s2      rstn    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x2n         s2      s1      m       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x2c         m       clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x3p         q       s2      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 55 ps tt, 65 ss into 5 fF
x3n         q       s2      k       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x3c         k       clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x3r         k       rst     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_p0       p0      vss 1f
cw_p1       p1      vss 1f
cw_s1       s1      vss 2f
cw_s2       s2      vss 2f
cw_m        m       vss 1f
cw_k        k       vss 1f
.ends div32_stage

.subckt div32 vdd vss clk rst out

xirstp      rstn    rst     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset input
xirstn      rstn    rst     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Toggle stages
* -----------------------------------------------------------------------------
* Each stage clocks on the rising edge of the one before; rst clears every
* stage at once. One size for all five: the first runs at the full ring rate.
xt0         vdd vss clk rst rstn x0 div32_stage $ full-rate stage
xt1         vdd vss x0  rst rstn x1 div32_stage
xt2         vdd vss x1  rst rstn x2 div32_stage
xt3         vdd vss x2  rst rstn x3 div32_stage
xt4         vdd vss x3  rst rstn x4 div32_stage

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------
xiop        out     x4      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 76 ps tt, 90 ss into 10 fF
xion        out     x4      vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_rstn     rstn    vss 3f
cw_x0       x0      vss 2f
cw_x1       x1      vss 2f
cw_x2       x2      vss 2f
cw_x3       x3      vss 2f
cw_x4       x4      vss 2f

.ends div32
