* =============================================================================
* dac.spice            8-bit current-steering DAC with range trim
* =============================================================================
.subckt dac vdd vss code0 code1 code2 code3 code4 code5 code6 code7 range0 range1 idac iout

* One instance of the unit per cell: m= keeps the unit's model bin, mult= gives delvto's 1/sqrt(w*l*mult) the cell's area.
* A single device of the summed width falls in the W >= 7 um bin and gives about a fifth of the current per um.

* -----------------------------------------------------------------------------
* Reference diode with range legs
* -----------------------------------------------------------------------------
* Every leg is built from the unit source so that the ratio holds at every
* corner. Units in the diode are 638, 472, 352 and 260 for range 0 to 3.
xdbase  idac    idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=260 mult=260 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ always on
xdleg2  dleg2   idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=92  mult=92  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ off at range 3
xdleg1  dleg1   idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=120 mult=120 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ on at range 0, 1
xdleg0  dleg0   idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=166 mult=166 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ on at range 0
xsleg2a dleg2   rangen0 idac    vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15                ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ either bit low; twice the 0.84 um of the 20 uA DAC for twice its current
xsleg2b dleg2   rangen1 idac    vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15                ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xsleg1  dleg1   rangen1 idac    vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15                ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xsleg0a dleg0   rangen1 leg0mid vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15                ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ both bits low
xsleg0b leg0mid rangen0 idac    vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15                ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* -----------------------------------------------------------------------------
* Range and code inverters
* -----------------------------------------------------------------------------
* The code and range bits arrive full swing from kit buffers, and only the
* complements are made here. The output switches are PMOS, on with their gate
* low, so the complements drive the iout switches and the true bits the dump.
xprn0   rangen0 range0  vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnrn0   rangen0 range0  vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xprn1   rangen1 range1  vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnrn1   rangen1 range1  vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpbn0   bitn0   code0   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnbn0   bitn0   code0   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpbn1   bitn1   code1   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnbn1   bitn1   code1   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpbn2   bitn2   code2   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnbn2   bitn2   code2   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpbn3   bitn3   code3   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnbn3   bitn3   code3   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpbn4   bitn4   code4   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnbn4   bitn4   code4   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpbn5   bitn5   code5   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnbn5   bitn5   code5   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpbn6   bitn6   code6   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnbn6   bitn6   code6   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpbn7   bitn7   code7   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xnbn7   bitn7   code7   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Binary cells
* -----------------------------------------------------------------------------
* Each cell steers to iout or to the dump diode, so its source never turns off.
* PMOS switches take their overdrive from the cell node, not from the sum
* node: with NMOS lvt switches the top segments lost their unit sources once
* the sum node passed 0.71 V at ss, 1.71 V, -40 C.
xub0    cb0     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=2   mult=2   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ gm/ID 12, 0.15 uA/um at L 8
xob0    iout    bitn0   cb0     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ cell node near 1.0 V
xkb0    dump    code0   cb0     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xub1    cb1     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=4   mult=4   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xob1    iout    bitn1   cb1     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xkb1    dump    code1   cb1     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xub2    cb2     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=8   mult=8   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xob2    iout    bitn2   cb2     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xkb2    dump    code2   cb2     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xub3    cb3     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=16  mult=16  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xob3    iout    bitn3   cb3     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xkb3    dump    code3   cb3     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xub4    cb4     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=32  mult=32  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xob4    iout    bitn4   cb4     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xkb4    dump    code4   cb4     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* -----------------------------------------------------------------------------
* Thermometer segments of code7 to code5
* -----------------------------------------------------------------------------
* Segment k is on when the top three bits, read as a number, are at least k.
* Its iout switches form that test in series and parallel on the inverted
* bits, its dump switches the complement on the true bits, so no decode gates
* are needed.
xus1    cs1     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=64  mult=64  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ code7 | code6 | code5
xos1a   iout    bitn7   cs1     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 64 units: node at 1.07 to 1.36 V, 0.35 V or more on the source at ss, 1.71 V, -40 C
xos1b   iout    bitn6   cs1     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xos1c   iout    bitn5   cs1     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks1a   dump    code7   ks1x    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xks1b   ks1x    code6   ks1y    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xks1c   ks1y    code5   cs1     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xus2    cs2     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=64  mult=64  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ code7 | code6
xos2a   iout    bitn7   cs2     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xos2b   iout    bitn6   cs2     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks2a   dump    code7   ks2x    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xks2b   ks2x    code6   cs2     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xus3    cs3     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=64  mult=64  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ code7 | code6 & code5
xos3a   iout    bitn7   cs3     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xos3b   iout    bitn6   os3x    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xos3c   os3x    bitn5   cs3     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks3a   dump    code7   ks3x    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xks3b   ks3x    code6   cs3     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks3c   ks3x    code5   cs3     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xus4    cs4     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=64  mult=64  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ code7
xos4    iout    bitn7   cs4     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks4    dump    code7   cs4     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xus5    cs5     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=64  mult=64  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ code7 & (code6 | code5)
xos5a   iout    bitn7   os5x    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xos5b   os5x    bitn6   cs5     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xos5c   os5x    bitn5   cs5     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks5a   dump    code7   cs5     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks5b   dump    code6   ks5x    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xks5c   ks5x    code5   cs5     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xus6    cs6     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=64  mult=64  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ code7 & code6
xos6a   iout    bitn7   os6x    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xos6b   os6x    bitn6   cs6     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks6a   dump    code7   cs6     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks6b   dump    code6   cs6     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xus7    cs7     idac    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    m=64  mult=64  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ code7 & code6 & code5
xos7a   iout    bitn7   os7x    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xos7b   os7x    bitn6   os7y    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xos7c   os7y    bitn5   cs7     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks7a   dump    code7   cs7     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks7b   dump    code6   cs7     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58
xks7c   dump    code5   cs7     vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15                ad=0.58   as=0.58   pd=4.58  ps=4.58

xdump   dump    dump    vss     vss sky130_fd_pr__nfet_01v8     w=8    l=1                   ad=2.32   as=2.32   pd=16.58 ps=16.58  $ dump near the ring's sum node

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_dleg2    dleg2    vss 2f
cw_dleg1    dleg1    vss 2f
cw_dleg0    dleg0    vss 2f
cw_leg0mid  leg0mid  vss 1f
cw_rangen0  rangen0  vss 2f
cw_rangen1  rangen1  vss 2f
cw_bitn0    bitn0    vss 2f
cw_bitn1    bitn1    vss 2f
cw_bitn2    bitn2    vss 2f
cw_bitn3    bitn3    vss 2f
cw_bitn4    bitn4    vss 2f
cw_bitn5    bitn5    vss 3f
cw_bitn6    bitn6    vss 3f
cw_bitn7    bitn7    vss 3f
cw_cb0      cb0      vss 3f
cw_cb1      cb1      vss 3f
cw_cb2      cb2      vss 3f
cw_cb3      cb3      vss 5f
cw_cb4      cb4      vss 5f
cw_cs1      cs1      vss 5f
cw_cs2      cs2      vss 5f
cw_cs3      cs3      vss 5f
cw_cs4      cs4      vss 5f
cw_cs5      cs5      vss 5f
cw_cs6      cs6      vss 5f
cw_cs7      cs7      vss 5f
cw_ks1x     ks1x     vss 1f
cw_ks1y     ks1y     vss 1f
cw_ks2x     ks2x     vss 1f
cw_os3x     os3x     vss 1f
cw_ks3x     ks3x     vss 1f
cw_os5x     os5x     vss 1f
cw_ks5x     ks5x     vss 1f
cw_os6x     os6x     vss 1f
cw_os7x     os7x     vss 1f
cw_os7y     os7y     vss 1f
cw_dump     dump     vss 5f
cw_idac     idac     vss 10f
.ends dac
