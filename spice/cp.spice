* =============================================================================
* cp.spice             steered charge pump with Rp and Cr
* =============================================================================
.subckt cp vdd vss up upb dn dnb park icp vref vctrl

* -----------------------------------------------------------------------------
* Bias mirrors
* -----------------------------------------------------------------------------
xmp_diode  icp     icp    vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 m=4   $ gm/ID 8.8, 1.54 uA/um at L 1
xmp_copy   ndiode  icp    vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 m=4   $ gm/ID 8.8, 20 uA to the sink diode
xmn_diode  ndiode  ndiode vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=2 ad=1.319  as=1.319  pd=9.68 ps=9.68 m=2   $ gm/ID 10, 2.2 uA/um at L 2
xmp_source usource icp    vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 m=20  $ gm/ID 8.8, gm/gds 294, 100 uA
xmn_sink   dsink   ndiode vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=2 ad=1.319  as=1.319  pd=9.68 ps=9.68 m=10  $ gm/ID 10, gm/gds 180, 100 uA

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
.ends cp
