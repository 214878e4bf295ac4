* =============================================================================
* outbuf.spice         tapered clock output driver with enable
* =============================================================================

.subckt outbuf vdd vss in en out

* -----------------------------------------------------------------------------
* Enable gate
* -----------------------------------------------------------------------------
xgn1        n1      in      g_n     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable nand, 85 ps tt, 105 ss into 5 fF
xgn2        g_n     en      vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1        n1      in      vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 fF on the ring phase
xgp2        n1      en      vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Taper
* -----------------------------------------------------------------------------
xi1p        n2      n1      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 55 ps tt, 65 ss into 5 fF
xi1n        n2      n1      vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2p        n3      n2      vdd     vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 75 ps tt, 87 ss into 20 fF
xi2n        n3      n2      vss     vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p        out     n3      vdd     vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 82 ps tt, 94 ss into 50 fF, 5 um NMOS
xi3n        out     n3      vss     vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_g_n      g_n     vss 1f
cw_n1       n1      vss 2f
cw_n2       n2      vss 3f
cw_n3       n3      vss 4f

.ends outbuf
