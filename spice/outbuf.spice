* =============================================================================
* outbuf.spice         glitch-free clock output gate and taper
* =============================================================================

.subckt outbuf vdd vss in en out

* -----------------------------------------------------------------------------
* Clock phases for the enable flop
* -----------------------------------------------------------------------------
* ck1, ck2 and ck3 follow the phase one, two and three inverters late. The
* slave closes on ck1 and ck2 before the master opens on ck2 and ck3, so at a
* rising edge nothing passes, and held moves only just after a falling edge.
xc1p        ck1     in      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least load on the ring phase
xc1n        ck1     in      vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p        ck2     ck1     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 5 fF of gates
xc2n        ck2     ck1     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3p        ck3     ck2     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n        ck3     ck2     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Enable flop, falling edge
* -----------------------------------------------------------------------------
* Master: open while the phase is high
xmtn        mst     ck2     en      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp        mst     ck3     en      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip        mst_n   mst     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin        mst_n   mst     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp        mst_k   mst_n   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while closed
xmkn        mst_k   mst_n   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgn        mst     ck3     mst_k   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgp        mst     ck2     mst_k   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Slave: the latch transparent while the phase is low
xstn        slv     ck1     mst_n   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstp        slv     ck2     mst_n   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsip        held    slv     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the gate, 30 ps tt
xsin        held    slv     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xskp        slv_k   held    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while closed
xskn        slv_k   held    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgn        slv     ck2     slv_k   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgp        slv     ck1     slv_k   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Gate
* -----------------------------------------------------------------------------
* The ring phase also clocks the prescaler up to 2.2 GHz, so this block puts
* no more gate on it than the plain NAND it replaced (2 um). The narrow input
* devices stretch the output's high time to 449 ps of 417 at ss, 1.2 GHz.
xgn1        n1      in      g_n     vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand, 1.8 um on the ring phase with xc1
xgn2        g_n     held    vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1        n1      in      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp2        n1      held    vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
cw_ck1      ck1     vss 1f
cw_ck2      ck2     vss 2f
cw_ck3      ck3     vss 1f
cw_mst      mst     vss 1f
cw_mst_n    mst_n   vss 1f
cw_mst_k    mst_k   vss 1f
cw_slv      slv     vss 1f
cw_slv_k    slv_k   vss 1f
cw_held     held    vss 2f
cw_g_n      g_n     vss 1f
cw_n1       n1      vss 2f
cw_n2       n2      vss 3f
cw_n3       n3      vss 4f

.ends outbuf
