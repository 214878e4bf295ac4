* =============================================================================
* ring.spice           three-stage current-starved ring with band bank
* =============================================================================
.subckt ring vdd vss vctrl vref iring iout band0 band1 band2 band3 range0 range1 p0 p1 p2

* -----------------------------------------------------------------------------
* Range decode
* -----------------------------------------------------------------------------
xmdec1p      r1_n      range1    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ range1 inverted
xmdec1n      r1_n      range1    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnor1p      nor_mid   range0    vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ leg a low for range 1 to 3
xmnor2p      leg_a_n   range1    nor_mid   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnor1n      leg_a_n   range0    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnor2n      leg_a_n   range1    vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnand1p     leg_c_n   range0    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ leg c low for range 3
xmnand2p     leg_c_n   range1    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand1n     leg_c_n   range0    nand_mid  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand2n     nand_mid  range1    vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Base current, half of iring with range legs
* -----------------------------------------------------------------------------
* The sum diode has four units for the stage devices' twenty, so the sum
* current is twice what the stages need and every mirror's own noise is a
* smaller part of it. iring is twice the base leg, so the input diode's
* noise is smaller still. Both set the ring's share of the jitter.
* The base current is 80 uA rather than 200 uA, so that the DAC carries a
* quarter of the sum. At band 0, when hot, the ring frequency rises only as
* the 0.35 to 0.5 power of its current, and with a 160 uA base the DAC span
* there fell short of the band step.
* Every leg has a series switch, the base leg one held on, so that all legs
* see the same drain voltage and the range ratios hold.
xmdiode      iring     iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=160 mult=160 $ 160 uA, gm/ID 10, 1.0 uA/um at L 1
xmleg_base   leg_base  iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=80 mult=80 $ 80 uA
xmsw_base    iout      vss       leg_base  vdd  sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmleg_a      leg_a     iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=28 mult=28 $ 28 uA, range 1 to 3
xmsw_a       iout      leg_a_n   leg_a     vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmleg_b      leg_b     iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=38 mult=38 $ 38 uA, range 2 and 3
xmsw_b       iout      r1_n      leg_b     vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmleg_c      leg_c     iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=50 mult=50 $ 50 uA, range 3
xmsw_c       iout      leg_c_n   leg_c     vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Transconductor
* -----------------------------------------------------------------------------
* The tail is a quarter of the base current and follows the range. The vctrl
* drain is folded into the sum node, so vctrl above vref speeds the ring up.
xmtleg_base  tleg_base iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=20 mult=20 $ 20 uA
xmtsw_base   tail_ref  vss       tleg_base vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtleg_a     tleg_a    iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=6 mult=6 $ range 1 to 3
xmtsw_a      tail_ref  leg_a_n   tleg_a    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtleg_b     tleg_b    iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=10 mult=10 $ range 2 and 3
xmtsw_b      tail_ref  r1_n      tleg_b    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtleg_c     tleg_c    iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=12 mult=12 $ range 3
xmtsw_c      tail_ref  leg_c_n   tleg_c    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtref       tail_ref  tail_ref  vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58              m=6 mult=6 $ gm/ID 11, 3.6 uA/um at L 1
xmtail       tail      tail_ref  vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58              m=6 mult=6
xmpair_c     fold      vctrl     tail      vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58              m=8 mult=8 $ gm/ID 18, 0.68 uA/um at L 1
xmpair_r     dump      vref      tail      vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58              m=8 mult=8
xmfold_d     fold      fold      vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=16 mult=16 $ gm/ID 9, 1.35 uA/um at L 1
xmfold_o     iout      fold      vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=16 mult=16 $ folded into the sum node
xmdump       dump      dump      vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=16 mult=16 $ matches the fold diode

* -----------------------------------------------------------------------------
* Sum node and PMOS bias
* -----------------------------------------------------------------------------
* The sum node sits near 0.75 V. Above about 0.9 V the DAC's output switches
* run out of headroom at 1.71 V and -40 C and its full scale drops by a third.
xmsum        iout      iout      vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2.7  l=0.3  ad=0.783 as=0.783 pd=5.98 ps=5.98            m=4 mult=4 $ 142 uA at mid code, gm/ID 10, 13 uA/um at L 0.3
xmpbn        pbias     iout      vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2.7  l=0.3  ad=0.783 as=0.783 pd=5.98 ps=5.98 m=2 mult=2 $ half copy, 71 uA
xmpbp        pbias     pbias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.3  ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ gm/ID 8, 7 uA/um at L 0.3

* -----------------------------------------------------------------------------
* Ring stages
* -----------------------------------------------------------------------------
* Starving devices are at twice the minimum length and gm/ID 8 (PMOS) and 10
* (NMOS) for low flicker noise.
* The inverters are regular-threshold devices at 0.18 um. With an lvt NMOS at
* 0.15 um, at 1.89 V and 125 C both inverter devices conducted over most of
* the swing under the starving devices' degeneration: at range 0 the ring sat
* still at its operating point, and at band 0 in ff it ran a partial-swing
* mode near 2.6 GHz. The higher threshold and length narrow that window, so the
* operating point is unstable and the swing reaches both rails at every range.
* They are wide (28 and 10 um) so that at ss, 1.71 V and 125 C the starving
* devices rather than the inverters still set the current.
xmstp0       top0      pbias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.3  ad=1.45 as=1.45 pd=10.58 ps=10.58            m=26 mult=26 $ 6.5 x the sum, 0.92 mA at mid code; 8.25 x ran ff hot too fast
xminvp0      n0        n2        top0      vdd  sky130_fd_pr__pfet_01v8     w=28   l=0.18 ad=8.12 as=8.12 pd=56.58 ps=56.58                  $ stage 0
xminvn0      n0        n2        bot0      vss  sky130_fd_pr__nfet_01v8     w=10   l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58                $ regular threshold for start-up
xmstn0       bot0      iout      vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2.7  l=0.3  ad=0.783 as=0.783 pd=5.98 ps=5.98            m=20 mult=20 $ 5 x the sum, 0.71 mA at mid code
xmstp1       top1      pbias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.3  ad=1.45 as=1.45 pd=10.58 ps=10.58            m=26 mult=26
xminvp1      n1        n0        top1      vdd  sky130_fd_pr__pfet_01v8     w=28   l=0.18 ad=8.12 as=8.12 pd=56.58 ps=56.58                  $ stage 1
xminvn1      n1        n0        bot1      vss  sky130_fd_pr__nfet_01v8     w=10   l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmstn1       bot1      iout      vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2.7  l=0.3  ad=0.783 as=0.783 pd=5.98 ps=5.98            m=20 mult=20
xmstp2       top2      pbias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.3  ad=1.45 as=1.45 pd=10.58 ps=10.58            m=26 mult=26
xminvp2      n2        n1        top2      vdd  sky130_fd_pr__pfet_01v8     w=28   l=0.18 ad=8.12 as=8.12 pd=56.58 ps=56.58                  $ stage 2
xminvn2      n2        n1        bot2      vss  sky130_fd_pr__nfet_01v8     w=10   l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmstn2       bot2      iout      vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2.7  l=0.3  ad=0.783 as=0.783 pd=5.98 ps=5.98            m=20 mult=20

* -----------------------------------------------------------------------------
* Band bank
* -----------------------------------------------------------------------------
* Binary 1, 2, 4 and 8 units of a 1.67 um MIM (6.6 fF) on every node. An open
* switch leaves the plate floating, so the MIM's series remainder stays on the
* node. Plate wire scales with the weight to keep the binary steps equal.
xcap0_0        n0        plate0_0                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=1 $ 6.6 fF unit
xmband0_0    plate0_0  band0     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ unit switch, 1 um per unit
xcap0_1        n0        plate0_1                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=2
xmband0_1    plate0_1  band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=2
xcap0_2        n0        plate0_2                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=4
xmband0_2    plate0_2  band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=4
xcap0_3        n0        plate0_3                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=8
xmband0_3    plate0_3  band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=8
xcap1_0        n1        plate1_0                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=1
xmband1_0    plate1_0  band0     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1_1        n1        plate1_1                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=2
xmband1_1    plate1_1  band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=2
xcap1_2        n1        plate1_2                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=4
xmband1_2    plate1_2  band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=4
xcap1_3        n1        plate1_3                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=8
xmband1_3    plate1_3  band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=8
xcap2_0        n2        plate2_0                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=1
xmband2_0    plate2_0  band0     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2_1        n2        plate2_1                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=2
xmband2_1    plate2_1  band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=2
xcap2_2        n2        plate2_2                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=4
xmband2_2    plate2_2  band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=4
xcap2_3        n2        plate2_3                 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67                                         m=8
xmband2_3    plate2_3  band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              m=8

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
xmbufp0      p0        n0        vdd       vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ about 95 ps into 30 fF
xmbufn0      p0        n0        vss       vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbufp1      p1        n1        vdd       vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbufn1      p1        n1        vss       vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbufp2      p2        n2        vdd       vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbufn2      p2        n2        vss       vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_r1_n       r1_n       vss 2f
cw_nor_mid    nor_mid    vss 2f
cw_leg_a_n    leg_a_n    vss 2f
cw_leg_c_n    leg_c_n    vss 2f
cw_nand_mid   nand_mid   vss 2f
cw_leg_base   leg_base   vss 2f
cw_leg_a      leg_a      vss 2f
cw_leg_b      leg_b      vss 2f
cw_leg_c      leg_c      vss 2f
cw_tleg_base  tleg_base  vss 1f
cw_tleg_a     tleg_a     vss 1f
cw_tleg_b     tleg_b     vss 1f
cw_tleg_c     tleg_c     vss 1f
cw_tail_ref   tail_ref   vss 2f
cw_tail       tail       vss 2f
cw_fold       fold       vss 2f
cw_dump       dump       vss 2f
cw_iout       iout       vss 5f
cw_pbias      pbias      vss 5f
cw_top0       top0       vss 3f
cw_bot0       bot0       vss 3f
cw_n0         n0         vss 20f
cw_plate0_0   plate0_0   vss 0.5f
cw_plate0_1   plate0_1   vss 1f
cw_plate0_2   plate0_2   vss 2f
cw_plate0_3   plate0_3   vss 4f
cw_top1       top1       vss 3f
cw_bot1       bot1       vss 3f
cw_n1         n1         vss 20f
cw_plate1_0   plate1_0   vss 0.5f
cw_plate1_1   plate1_1   vss 1f
cw_plate1_2   plate1_2   vss 2f
cw_plate1_3   plate1_3   vss 4f
cw_top2       top2       vss 3f
cw_bot2       bot2       vss 3f
cw_n2         n2         vss 20f
cw_plate2_0   plate2_0   vss 0.5f
cw_plate2_1   plate2_1   vss 1f
cw_plate2_2   plate2_2   vss 2f
cw_plate2_3   plate2_3   vss 4f

.ends ring
