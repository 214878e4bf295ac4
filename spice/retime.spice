* =============================================================================
* retime.spice         feedback retimed by prescaler, then ring
* =============================================================================

* -----------------------------------------------------------------------------
* Sample flop, q takes the complement of d on the rising clock
* -----------------------------------------------------------------------------
.subckt retime_flop vdd vss clk d q
x1p         p       d       vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 85 ps tt, 105 ss into 5 fF
x1c         s1      clk     p       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
x1n         s1      d       vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x2p         s2      clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 55 ps tt, 65 ss into 5 fF
x2n         s2      s1      m       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x2c         m       clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x3p         q       s2      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 55 ps tt, 65 ss into 5 fF
x3n         q       s2      k       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x3c         k       clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_p        p       vss 1f
cw_s1       s1      vss 2f
cw_s2       s2      vss 2f
cw_m        m       vss 1f
cw_k        k       vss 1f
.ends retime_flop

.subckt retime vdd vss pre ring d q

* -----------------------------------------------------------------------------
* Prescaler-clocked sample
* -----------------------------------------------------------------------------
* d changes just after a pre edge and is taken on the next, a whole prescaler
* cycle later
xidp        dn      d       vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 85 ps tt, 105 ss into 5 fF
xidn        dn      d       vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp         vdd vss pre dn q1 retime_flop
xiqp        q1n     q1      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 55 ps tt, 65 ss into 5 fF
xiqn        q1n     q1      vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Ring-clocked sample
* -----------------------------------------------------------------------------
* The flop takes the falling ring edge, a sixth of a period after the launching
* p0 edge, so data 0.3 to 0.6 ns late sits near the middle of the window in lock
xirp        ringn   ring    vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 76 ps tt, 90 ss into 10 fF
xirn        ringn   ring    vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs         vdd vss ringn q1n q2 retime_flop $ ring-timed path

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------
xio1p       q2n     q2      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 76 ps tt, 90 ss into 10 fF
xio1n       q2n     q2      vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xio2p       q       q2n     vdd     vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 75 ps tt, 87 ss into 20 fF
xio2n       q       q2n     vss     vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_dn       dn      vss 2f
cw_q1       q1      vss 2f
cw_q1n      q1n     vss 2f
cw_ringn    ringn   vss 3f
cw_q2       q2      vss 2f
cw_q2n      q2n     vss 2f

.ends retime
