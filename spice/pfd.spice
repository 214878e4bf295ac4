* =============================================================================
* pfd.spice            tri-state phase-frequency detector
* =============================================================================
* Each input has an arm latch and an edge latch. The arm latch is set only
* while its clock is low and clr is low; a rising clock sets the edge latch
* (its node qb falls) only through the arm, by a two-device stack. clr rises
* once both edge latches are set, clears both arms at once, and so cuts both
* set paths before it clears the edge latches; it then holds itself until
* both arms and both latches read clear (free high). A clock still high after
* the clear cannot set its latch again: its arm stays low until it falls.
*
* The edge path, clock to qb to UP or DN, is two stages and a pass gate of
* devices 1.5 to 6 times the minimum width, so that the two paths match under the
* kit's mismatch: their skew has a sigma of 4.3 ps in 20 samples at tt, against
* 26 ps for the kit flops that it replaces (hand runs of the detector deck with
* every kit cell extracted and the REF edge 2.5 ns after the reset's end,
* 2026-12-23). Delays in that deck at tt, no mismatch,
* FB 50 ps after REF: clock to qb 79 ps, qb to UP 120 ps, the later qb to clr
* 84 ps, and UP and DN fall 210 ps after the later of them rose.
.subckt pfd vdd vss ref fb rst up upb dn dnb

* -----------------------------------------------------------------------------
* Reference side: arm latch and edge latch
* -----------------------------------------------------------------------------
xmp_ref_arm_c ref_arm_m ref       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ arms in the 10 ns that the clock is low: 0.2 ns
xmp_ref_arm_r ref_arm   clr       ref_arm_m vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ no arming while clr is high
xmn_ref_arm_r ref_arm   clr       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ clears the arm 50 ps after clr rises
xmp_ref_arm_i ref_arm_n ref_arm   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ arm keeper: a minimum inverter
xmn_ref_arm_i ref_arm_n ref_arm   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ref_arm_k ref_arm   ref_arm_n vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ and a weak one back, L 1 and 2, that the arm and clear devices overdrive
xmn_ref_arm_k ref_arm   ref_arm_n vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ref_set_c ref_qb    ref       ref_set_m vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ set stack, the clock at the top: qb falls 79 ps after the clock
xmn_ref_set_a ref_set_m ref_arm   vss       vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ W 2 for matching: 0.3 um2 a device against 0.06 in the kit flop
xmp_ref_clr   ref_qb    clr_n     vdd       vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ qb rises 90 ps after the arm falls
xmp_ref_keep  ref_qb    ref_s     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ edge latch keeper, W 0.42 at L 0.5, far weaker than the set stack
xmn_ref_keep  ref_qb    ref_s     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ref_s     ref_s     ref_qb    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ status copy of the latch for keeper and clear logic, off the output path
xmn_ref_s     ref_s     ref_qb    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Feedback side: arm latch and edge latch
* -----------------------------------------------------------------------------
xmp_fb_arm_c  fb_arm_m  fb        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_fb_arm_r  fb_arm    clr       fb_arm_m  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_fb_arm_r  fb_arm    clr       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_fb_arm_i  fb_arm_n  fb_arm    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_fb_arm_i  fb_arm_n  fb_arm    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_fb_arm_k  fb_arm    fb_arm_n  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_fb_arm_k  fb_arm    fb_arm_n  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_fb_set_c  fb_qb     fb        fb_set_m  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_fb_set_a  fb_set_m  fb_arm    vss       vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_fb_clr    fb_qb     clr_n     vdd       vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_fb_keep   fb_qb     fb_s      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_fb_keep   fb_qb     fb_s      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_fb_s      fb_s      fb_qb     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_fb_s      fb_s      fb_qb     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Clear
* -----------------------------------------------------------------------------
* clr = not((ref_qb + fb_qb) rst_n (clr_n + free)): rises when both qb are low
* or rst is high, and once high stays until free. The pull-up's and-stack is
* drawn twice with its inputs swapped, so each qb sees the same load.
xmp_clr_a     clr       ref_qb    clr_pa    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ W 2: clr rises 84 ps after the later qb falls
xmp_clr_b     clr_pa    fb_qb     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_clr_c     clr       fb_qb     clr_pc    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_clr_d     clr_pc    ref_qb    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_clr_r     clr       rst_n     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ rst holds clr high
xmp_hold      clr       clr_n     clr_ph    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ hold while any latch or arm is set; W 1 holds clr against an open pull-down
xmp_hold_b    clr_ph    free      vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_clr_a     clr       ref_qb    clr_n1    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-down three high at W 0.84; each qb sees 0.84 um here
xmn_clr_b     clr       fb_qb     clr_n1    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clr_r     clr_n1    rst_n     clr_n2    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_hold      clr_n2    clr_n     vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ releases 150 ps after free rises
xmn_hold_b    clr_n2    free      vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_clr_i     clr_n     clr       vdd       vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drives both clear PMOS, 6 um of gate
xmn_clr_i     clr_n     clr       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rst_i     rst_n     rst       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ rst is slow and static
xmn_rst_i     rst_n     rst       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* free = nor(ref_arm, fb_arm, ref_s, fb_s): both arms and both latches clear
xmp_free_a    free_1    ref_arm   vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ a slow rise only ends the clear
xmp_free_b    free_2    fb_arm    free_1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_free_c    free_3    ref_s     free_2    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_free_d    free      fb_s      free_3    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_free_a    free      ref_arm   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_free_b    free      fb_arm    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_free_c    free      ref_s     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_free_d    free      fb_s      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* qb is the latch's complement. UP goes through an always-on pass gate and
* one inverter where UPB goes through two inverters, so the two cross at the
* same time.

* reference side
xmp_ref_q    ref_q ref_qb vdd   vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18           $ drives the UPB driver alone
xmn_ref_q    ref_q ref_qb vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_ref_pass ref_c vdd   ref_qb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           $ always on
xmp_ref_pass ref_c vss   ref_qb vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_upb      upb   ref_q  vdd   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78           $ 76 ps into 10 fF at Wn 1
xmn_upb      upb   ref_q  vss   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_up       up    ref_c  vdd   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_up       up    ref_c  vss   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_up_keep  upb   up     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ keepers, a third of the driver
xmn_up_keep  upb   up     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_upb_keep up    upb    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_upb_keep up    upb    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback side
xmp_fb_q     fb_q  fb_qb  vdd   vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmn_fb_q     fb_q  fb_qb  vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_fb_pass  fb_c  vdd   fb_qb  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_fb_pass  fb_c  vss   fb_qb  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_dnb      dnb   fb_q   vdd   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_dnb      dnb   fb_q   vss   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_dn       dn    fb_c   vdd   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_dn       dn    fb_c   vss   vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp_dn_keep  dnb   dn     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_dn_keep  dnb   dn     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_dnb_keep dn    dnb    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_dnb_keep dn    dnb    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_ref_arm   ref_arm   vss 1f
cw_fb_arm    fb_arm    vss 1f
cw_ref_qb    ref_qb    vss 2f
cw_fb_qb     fb_qb     vss 2f
cw_ref_q     ref_q     vss 2f
cw_fb_q      fb_q      vss 2f
cw_ref_s     ref_s     vss 2f
cw_fb_s      fb_s      vss 2f
cw_clr       clr       vss 3f
cw_clr_n     clr_n     vss 3f
cw_free      free      vss 1f
cw_ref_c     ref_c     vss 1f
cw_fb_c      fb_c      vss 1f
.ends pfd
