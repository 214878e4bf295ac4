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
xmsw_base    iout      vss       leg_base  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28              m=8 mult=8 $ drawn as fingers of 2 um
xmleg_a      leg_a     iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=28 mult=28 $ 28 uA, range 1 to 3
xmsw_a       iout      leg_a_n   leg_a     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28              m=4 mult=4
xmleg_b      leg_b     iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=38 mult=38 $ 38 uA, range 2 and 3
xmsw_b       iout      r1_n      leg_b     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28              m=4 mult=4
xmleg_c      leg_c     iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=50 mult=50 $ 50 uA, range 3
xmsw_c       iout      leg_c_n   leg_c     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28              m=4 mult=4

* -----------------------------------------------------------------------------
* Transconductor
* -----------------------------------------------------------------------------
* The tail is a third of the base current and follows the range. The vctrl
* drain is folded into the sum node, so vctrl above vref speeds the ring up.
* At a quarter, the drawn ring's gain fell to 0.43 per volt at tt and the
* loop bandwidth to 2.0 MHz, because its frequency rises more slowly with
* current than the schematic's.
xmtleg_base  tleg_base iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=26 mult=26 $ 26 uA
xmtsw_base   tail_ref  vss       tleg_base vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtleg_a     tleg_a    iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=8 mult=8 $ range 1 to 3
xmtsw_a      tail_ref  leg_a_n   tleg_a    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtleg_b     tleg_b    iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=13 mult=13 $ range 2 and 3
xmtsw_b      tail_ref  r1_n      tleg_b    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtleg_c     tleg_c    iring     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              m=16 mult=16 $ range 3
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
* They are wide (40 and 14 um) so that at ss, 1.71 V and 125 C the starving
* devices rather than the inverters still set the current. At 28 and 10 um,
* with the drawn ring's stage current, the range step there fell to 1.15 and
* the DAC span to 9%, and the band overlap to 22%.
xmstp0       top0      pbias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.3  ad=1.45 as=1.45 pd=10.58 ps=10.58            m=40 mult=40 $ 10 x the sum, 1.4 mA at mid code
xminvp0      n0        n2        top0      vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.18 ad=0.7 as=0.7 pd=5.28 ps=5.28                m=8 mult=8 $ stage 0, 40 um in eight fingers
xminvn0      n0        n2        bot0      vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.18 ad=0.49 as=0.49 pd=3.78 ps=3.78              m=4 mult=4 $ regular threshold for start-up
xmstn0       bot0      iout      vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2.7  l=0.3  ad=0.783 as=0.783 pd=5.98 ps=5.98            m=31 mult=31 $ 7.75 x the sum, 1.1 mA at mid code
xmstp1       top1      pbias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.3  ad=1.45 as=1.45 pd=10.58 ps=10.58            m=40 mult=40
xminvp1      n1        n0        top1      vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.18 ad=0.7 as=0.7 pd=5.28 ps=5.28                m=8 mult=8
xminvn1      n1        n0        bot1      vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.18 ad=0.49 as=0.49 pd=3.78 ps=3.78              m=4 mult=4
xmstn1       bot1      iout      vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2.7  l=0.3  ad=0.783 as=0.783 pd=5.98 ps=5.98            m=31 mult=31
xmstp2       top2      pbias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.3  ad=1.45 as=1.45 pd=10.58 ps=10.58            m=40 mult=40
xminvp2      n2        n1        top2      vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.18 ad=0.7 as=0.7 pd=5.28 ps=5.28                m=8 mult=8
xminvn2      n2        n1        bot2      vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.18 ad=0.49 as=0.49 pd=3.78 ps=3.78              m=4 mult=4
xmstn2       bot2      iout      vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2.7  l=0.3  ad=0.783 as=0.783 pd=5.98 ps=5.98            m=31 mult=31

* -----------------------------------------------------------------------------
* Band bank
* -----------------------------------------------------------------------------
* Binary 1, 2, 4 and 8 units of a 2.2 um MIM (9.7 fF) on every node, each
* unit with its own switch below it, in a 3 x 5 array around a common centre
* (unit rc: row r, column c). An open switch leaves its plate floating, so
* the MIM's series remainder stays on the node.
xcap0_00     n0        plate0_00                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ 9.7 fF unit
xmband0_00   plate0_00 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56 $ unit switch
xcap0_01     n0        plate0_01                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_01   plate0_01 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_02     n0        plate0_02                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_02   plate0_02 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_03     n0        plate0_03                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_03   plate0_03 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_04     n0        plate0_04                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_04   plate0_04 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_10     n0        plate0_10                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_10   plate0_10 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_11     n0        plate0_11                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_11   plate0_11 band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_12     n0        plate0_12                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_12   plate0_12 band0     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_13     n0        plate0_13                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_13   plate0_13 band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_14     n0        plate0_14                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_14   plate0_14 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_20     n0        plate0_20                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_20   plate0_20 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_21     n0        plate0_21                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_21   plate0_21 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_22     n0        plate0_22                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_22   plate0_22 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_23     n0        plate0_23                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_23   plate0_23 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap0_24     n0        plate0_24                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband0_24   plate0_24 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_00     n1        plate1_00                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_00   plate1_00 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_01     n1        plate1_01                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_01   plate1_01 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_02     n1        plate1_02                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_02   plate1_02 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_03     n1        plate1_03                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_03   plate1_03 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_04     n1        plate1_04                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_04   plate1_04 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_10     n1        plate1_10                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_10   plate1_10 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_11     n1        plate1_11                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_11   plate1_11 band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_12     n1        plate1_12                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_12   plate1_12 band0     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_13     n1        plate1_13                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_13   plate1_13 band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_14     n1        plate1_14                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_14   plate1_14 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_20     n1        plate1_20                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_20   plate1_20 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_21     n1        plate1_21                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_21   plate1_21 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_22     n1        plate1_22                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_22   plate1_22 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_23     n1        plate1_23                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_23   plate1_23 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap1_24     n1        plate1_24                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband1_24   plate1_24 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_00     n2        plate2_00                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_00   plate2_00 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_01     n2        plate2_01                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_01   plate2_01 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_02     n2        plate2_02                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_02   plate2_02 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_03     n2        plate2_03                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_03   plate2_03 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_04     n2        plate2_04                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_04   plate2_04 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_10     n2        plate2_10                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_10   plate2_10 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_11     n2        plate2_11                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_11   plate2_11 band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_12     n2        plate2_12                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_12   plate2_12 band0     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_13     n2        plate2_13                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_13   plate2_13 band1     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_14     n2        plate2_14                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_14   plate2_14 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_20     n2        plate2_20                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_20   plate2_20 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_21     n2        plate2_21                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_21   plate2_21 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_22     n2        plate2_22                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_22   plate2_22 band2     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_23     n2        plate2_23                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_23   plate2_23 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
xcap2_24     n2        plate2_24                sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmband2_24   plate2_24 band3     vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
xmbufp0      p0        n0        vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.21 as=0.21 pd=1.78 ps=1.78              m=2 mult=2 $ about 95 ps into 30 fF
xmbufn0      p0        n0        vss       vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbufp1      p1        n1        vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.21 as=0.21 pd=1.78 ps=1.78              m=2 mult=2
xmbufn1      p1        n1        vss       vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbufp2      p2        n2        vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.21 as=0.21 pd=1.78 ps=1.78              m=2 mult=2
xmbufn2      p2        n2        vss       vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ring
