* =============================================================================
* sense.spice          symmetric arbiter of up against dn
* =============================================================================
.subckt sense vdd vss up dn early

* -----------------------------------------------------------------------------
* Request stretch
* -----------------------------------------------------------------------------
* A weak pull-up makes each request fall about 0.7 ns after its input, which
* gives the arbiter that long to resolve instead of the 0.25 ns reset pulse.

* up request
xmp_ust up_slow up      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, 21 uA/um at L 1, 9 uA
xmn_ust up_slow up      vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 55 ps into 5 fF
xmp_urq req_up  up_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ about 60 ps into 5 fF
xmn_urq req_up  up_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dn request
xmp_dst dn_slow dn      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_dst dn_slow dn      vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_drq req_dn  dn_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_drq req_dn  dn_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Mutual exclusion
* -----------------------------------------------------------------------------
* hold_up = nand(req_up, hold_dn), hold_dn = nand(req_dn, hold_up)
xmp_hup_a hold_up req_up  vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 55 ps into 5 fF
xmp_hup_b hold_up hold_dn vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_hup_b hold_up hold_dn hup_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_hup_a hup_mid req_up  vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmp_hdn_a hold_dn req_dn  vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_hdn_b hold_dn hold_up vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_hdn_b hold_dn hold_up hdn_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_hdn_a hdn_mid req_dn  vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Metastability filter
* -----------------------------------------------------------------------------
* A grant rises only once its hold node is a threshold below the other one.
xmp_gup grant_up hold_up hold_dn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ vth 0.66 at L 0.15
xmn_gup grant_up hold_up vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 85 ps into 5 fF
xmp_gdn grant_dn hold_dn hold_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_gdn grant_dn hold_dn vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Decision latch
* -----------------------------------------------------------------------------
* A grant sets the latch only while the other request is high too. When the
* winner's request falls first, the mutex hands a late grant to the loser,
* and this gate keeps it out.
xmp_sup_a set_up_n grant_up vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 60 ps into 5 fF
xmp_sup_b set_up_n req_dn   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_sup_a set_up_n grant_up sup_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_sup_b sup_mid  req_dn   vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_sdn_a set_dn_n grant_dn vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_sdn_b set_dn_n req_up   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_sdn_a set_dn_n grant_dn sdn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_sdn_b sdn_mid  req_up   vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch_early = nand(set_up_n, latch_late), latch_late = nand(set_dn_n, latch_early)
xmp_le_a latch_early set_up_n    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 60 ps into 5 fF
xmp_le_b latch_early latch_late  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_le_a latch_early set_up_n    le_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_le_b le_mid      latch_late  vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_ll_a latch_late  set_dn_n    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_ll_b latch_late  latch_early vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_ll_a latch_late  set_dn_n    ll_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_ll_b ll_mid      latch_early vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Output and its twin load
* -----------------------------------------------------------------------------
xmp_early early latch_late  vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18  $ about 90 ps into 10 fF
xmn_early early latch_late  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_twin  twin  latch_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
xmn_twin  twin  latch_early vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_up_slow     up_slow     vss 2f
cw_req_up      req_up      vss 2f
cw_dn_slow     dn_slow     vss 2f
cw_req_dn      req_dn      vss 2f
cw_hold_up     hold_up     vss 2f
cw_hold_dn     hold_dn     vss 2f
cw_hup_mid     hup_mid     vss 1f
cw_hdn_mid     hdn_mid     vss 1f
cw_grant_up    grant_up    vss 1f
cw_grant_dn    grant_dn    vss 1f
cw_set_up_n    set_up_n    vss 1f
cw_set_dn_n    set_dn_n    vss 1f
cw_sup_mid     sup_mid     vss 1f
cw_sdn_mid     sdn_mid     vss 1f
cw_latch_early latch_early vss 2f
cw_latch_late  latch_late  vss 2f
cw_le_mid      le_mid      vss 1f
cw_ll_mid      ll_mid      vss 1f
cw_twin        twin        vss 5f
.ends sense
