* =============================================================================
* cp.spice             steered charge pump with Rp and Cr
* =============================================================================
.subckt cp vdd vss up upb dn dnb park range0 range1 icp vref vctrl

* -----------------------------------------------------------------------------
* Range decode
* -----------------------------------------------------------------------------
xmp_and_a  and_n   range0  vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_and_b  and_n   range1  vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_and_a  and_n   range0  and_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_and_b  and_mid range1  vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_and_o  range3  and_n   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ range 3
xmn_and_o  range3  and_n   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_or_a   or_mid  range0  vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_or_b   or_n    range1  or_mid  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_or_a   or_n    range0  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_or_b   or_n    range1  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_or_o   range_up or_n   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ range 1 to 3
xmn_or_o   range_up or_n   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Bias mirrors with range legs
* -----------------------------------------------------------------------------
* The pump current follows its own range inputs, 1.33, 1, 0.89 and 0.53 times
* its range 2 value at ranges 3 to 0, because kv falls where the ring is slow
* and hot. The logic sets them from band 8's count against a fixed centre, so
* they follow the ring's speed but never N, unlike the ring's own range.
* Range 1 is taken only at ff, where the ring dominates the jitter, so its
* share is above the 0.73 of a plain range step: 2.7 MHz there rather than
* 2.2, and its jitter estimate 9.6 ps against 10.3. The diode
* is 6, 8, 9 or 15 half units, each leg with a series switch and the base
* leg's held on, so all legs see one drain voltage; the copies are half units
* too, in the diode's width bin.
xmp_diode  dbase   icp     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.625 l=1 ad=0.4713 as=0.4713 pd=3.83 ps=3.83 m=6 mult=6 $ gm/ID 8.8, 1.54 uA/um at L 1
xmp_dsw    icp     vss     dbase   vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_dleg_a dleg_a  icp     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.625 l=1 ad=0.4713 as=0.4713 pd=3.83 ps=3.83 m=2 mult=2 $ off at range 3
xmp_dsw_a  icp     range3  dleg_a  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_dleg_b dleg_b  icp     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.625 l=1 ad=0.4713 as=0.4713 pd=3.83 ps=3.83 m=1 mult=1 $ on at range 0 and 1
xmp_dsw_b  icp     range1  dleg_b  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_dleg_c dleg_c  icp     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.625 l=1 ad=0.4713 as=0.4713 pd=3.83 ps=3.83 m=6 mult=6 $ on at range 0
xmp_dsw_c  icp     range_up dleg_c vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_copy   ndiode  icp     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.625 l=1 ad=0.4713 as=0.4713 pd=3.83 ps=3.83 m=8 mult=8 $ 20 uA at range 2 to the sink diode
xmn_diode  ndiode  ndiode  vss     vss sky130_fd_pr__nfet_01v8 w=4.55  l=2 ad=1.319  as=1.319  pd=9.68 ps=9.68 m=2   $ gm/ID 10, 2.2 uA/um at L 2
xmp_source usource icp     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.625 l=1 ad=0.4713 as=0.4713 pd=3.83 ps=3.83 m=40 mult=40 $ gm/ID 8.8, 100 uA at range 2
xmn_sink   dsink   ndiode  vss     vss sky130_fd_pr__nfet_01v8 w=4.55  l=2 ad=1.319  as=1.319  pd=9.68 ps=9.68 m=10  $ gm/ID 10, gm/gds 180, 100 uA at range 2

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* Idle current is dumped into vref, so the source nodes stay near vctrl and
* the two idle currents cancel there but for their mismatch.
xmp_on   vctrl up_on   usource vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 145 uA/um on, 1.0 fF/um gate
xmp_dump vref  up_dump usource vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_on   vctrl dn_on   dsink   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 440 uA/um on, 0.86 fF/um gate
xmn_dump vref  dn_dump dsink   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Switch drivers with park
* -----------------------------------------------------------------------------
xmp_parkn parkn park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 85 ps into 5 fF
xmn_parkn parkn park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up_on = nand(up, parkn)
xmp_uon_a up_on   up    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 60 ps into 5 fF
xmp_uon_b up_on   parkn vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_uon_a up_on   up    uon_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_uon_b uon_mid parkn vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* up_dump = nor(upb, park)
xmp_udp_b udp_mid park vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ about 60 ps into 5 fF
xmp_udp_a up_dump upb  udp_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_udp_a up_dump upb  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 85 ps into 5 fF
xmn_udp_b up_dump park vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dn_on = nor(dnb, park)
xmp_don_b don_mid park vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ about 60 ps into 5 fF
xmp_don_a dn_on   dnb  don_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_don_a dn_on   dnb  vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 85 ps into 5 fF
xmn_don_b dn_on   park vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dn_dump = nand(dn, parkn)
xmp_ddp_a dn_dump dn    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 60 ps into 5 fF
xmp_ddp_b dn_dump parkn vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_ddp_a dn_dump dn    ddp_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_ddp_b ddp_mid parkn vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Park switch, Rp and Cr
* -----------------------------------------------------------------------------
xmn_park vctrl park  vref vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 440 uA/um on, about 1.5 kohm
xmp_park vctrl parkn vref vdd sky130_fd_pr__pfet_01v8        w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 145 uA/um on, about 1.5 kohm
xrp      vctrl vref  vss      sky130_fd_pr__res_high_po_0p69 l=11.6                                        $ 6 kohm, 471 ohm/um plus 525 ohm
xcr      vctrl vss            sky130_fd_pr__cap_mim_m3_1     w=35.2 l=35.2                                 $ 2.5 pF at 2 fF/um2

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_ndiode  ndiode  vss 3f
cw_dbase   dbase   vss 1f
cw_dleg_a  dleg_a  vss 1f
cw_dleg_b  dleg_b  vss 1f
cw_dleg_c  dleg_c  vss 1f
cw_and_n   and_n   vss 1f
cw_and_mid and_mid vss 1f
cw_or_mid  or_mid  vss 1f
cw_or_n    or_n    vss 1f
cw_range3  range3  vss 2f
cw_range_up range_up vss 2f
cw_usource usource vss 5f
cw_dsink   dsink   vss 5f
cw_up_on   up_on   vss 2f
cw_up_dump up_dump vss 2f
cw_dn_on   dn_on   vss 2f
cw_dn_dump dn_dump vss 2f
cw_parkn   parkn   vss 3f
cw_uon_mid uon_mid vss 1f
cw_udp_mid udp_mid vss 1f
cw_don_mid don_mid vss 1f
cw_ddp_mid ddp_mid vss 1f
.ends cp_new_new
