* =============================================================================
* pfd.spice            tri-state phase-frequency detector on kit flops
* =============================================================================
.subckt pfd vdd vss ref fb rst up upb dn dnb

* -----------------------------------------------------------------------------
* Edge flops
* -----------------------------------------------------------------------------
xflop_ref ref vdd resetn vss vss vdd vdd qref sky130_fd_sc_hd__dfrtp_1
xflop_fb  fb  vdd resetn vss vss vdd vdd qfb  sky130_fd_sc_hd__dfrtp_1

* -----------------------------------------------------------------------------
* Reset path
* -----------------------------------------------------------------------------
* resetn = not(qref and qfb or rst). The and-stack is drawn twice with its
* inputs swapped, so qref and qfb see the same load and the same delay. Its
* weak pull-down and the flops' reset of about 160 ps set the reset pulse
* near 250 ps, so no separate delay line is needed.
xmp_reset_r resetp  rst  vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 85 ps into 5 fF
xmp_reset_a resetn  qref resetp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_reset_b resetn  qfb  resetp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset_r resetn  rst  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak and-stacks
xmn_reset_a resetn  qref reset_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_reset_b reset_a qfb  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_reset_c resetn  qfb  reset_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_reset_d reset_c qref vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* The true output goes through an always-on pass gate where the complement
* goes through an inverter, so the two cross at the same time.

* reference side
xmp_ref_a    ref_a qref  vdd   vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18  $ about 70 ps into 5 fF
xmn_ref_a    ref_a qref  vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_ref_b    ref_b ref_a vdd   vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmn_ref_b    ref_b ref_a vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_ref_pass ref_c vdd   ref_a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ always on
xmp_ref_pass ref_c vss   ref_a vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_upb      upb   ref_b vdd   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78  $ 76 ps into 10 fF at Wn 1
xmn_upb      upb   ref_b vss   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_up       up    ref_c vdd   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_up       up    ref_c vss   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_up_keep  upb   up    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keepers, a third of the driver
xmn_up_keep  upb   up    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_upb_keep up    upb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_upb_keep up    upb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback side
xmp_fb_a     fb_a  qfb   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmn_fb_a     fb_a  qfb   vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_fb_b     fb_b  fb_a  vdd   vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmn_fb_b     fb_b  fb_a  vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_fb_pass  fb_c  vdd   fb_a  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_fb_pass  fb_c  vss   fb_a  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_dnb      dnb   fb_b  vdd   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_dnb      dnb   fb_b  vss   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_dn       dn    fb_c  vdd   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_dn       dn    fb_c  vss   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_dn_keep  dnb   dn    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_dn_keep  dnb   dn    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_dnb_keep dn    dnb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_dnb_keep dn    dnb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_qref    qref    vss 2f
cw_qfb     qfb     vss 2f
cw_resetn  resetn  vss 3f
cw_resetp  resetp  vss 1f
cw_reset_a reset_a vss 1f
cw_reset_c reset_c vss 1f
cw_ref_a   ref_a   vss 2f
cw_ref_b   ref_b   vss 1f
cw_ref_c   ref_c   vss 1f
cw_fb_a    fb_a    vss 2f
cw_fb_b    fb_b    vss 1f
cw_fb_c    fb_c    vss 1f
.ends pfd
