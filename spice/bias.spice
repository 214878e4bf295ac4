* =============================================================================
* bias.spice           beta multiplier, start-up, filtered mirrors, vref buffer
* =============================================================================
.subckt bias vdd vss pd_n fast vref icp iring idac

* -----------------------------------------------------------------------------
* Power-down control
* -----------------------------------------------------------------------------
xpdp  pd_b  pd_n vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdn  pd_b  pd_n vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xoffp pbias pd_n vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffg gate1 pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffk kick  pd_n vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xoffc ctop  pd_n vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffy cdrn  pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffj kickc pd_n vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xoffm ngate pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xofff nfilt pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffv vref  pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
xpa   pbias pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=6  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 16, 0.16 uA/um at L 1
xpb   gate1 pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=6  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 16, 0.16 uA/um at L 1
xm1   gate1 gate1 vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2      ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 18, 0.9 uA/um at L 2
xm2   pbias gate1 src2  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 24, 0.05 uA/um at L 2
xrs   src2  vss   vss       sky130_fd_pr__res_high_po_1p41 l=50 $ 11.8 kohm

* -----------------------------------------------------------------------------
* CTAT share
* -----------------------------------------------------------------------------
* VGS/R loop: xma holds its own VGS across xrc, and that current falls when hot
* while the beta multiplier's rises. The two are summed into the master.
* xcc makes cdrn the dominant pole. Without it, or with a large xma, the loop
* rings for microseconds after start-up at ff and -40 C.
xpc   ctop  ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, 0.05 uA/um at L 0.5
xpd   cdrn  ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, 0.05 uA/um at L 0.5
xma   cdrn  cgate vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 21, 0.15 uA/um at L 2
xmb   ctop  cdrn  cgate vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1   m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 24, 0.15 uA/um at L 1
xrc   cgate vss   vss       sky130_fd_pr__res_high_po_0p35 l=80 $ 81 kohm
xcc   cdrn  vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* Each kick node stays low while its loop carries no current, so its injector
* feeds the loop until the copy of the loop current pulls the kick node high.
xsns  kick  pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ core copy, 7 uA
xbld1 kick  pd_n  bleed1 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ bleed
xbld2 bleed1 pd_n bleed2 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xbld3 bleed2 pd_n bleed5 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xbld4 bleed5 pd_n vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xinj  gate1 kick  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ core injection
xsnc  kickc ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=8  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ CTAT copy, 4 uA
xblc1 kickc pd_n bleed3 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ bleed
xblc2 bleed3 pd_n bleed4 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xblc3 bleed4 pd_n bleed6 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xblc4 bleed6 pd_n vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xinc  cdrn  kickc vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ CTAT injection

* -----------------------------------------------------------------------------
* Output mirrors
* -----------------------------------------------------------------------------
xp3   ngate pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=5  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PTAT share, 9 uA
xpe   ngate ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=22 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ CTAT share, 11 uA
xmr   ngate ngate vss   vss sky130_fd_pr__nfet_01v8     w=15.4 l=2        ad=4.466 as=4.466 pd=31.38 ps=31.38 $ gm/ID 13, 1.25 uA/um at L 2
xmcp  icp   ngate vss   vss sky130_fd_pr__nfet_01v8     w=16   l=2        ad=4.64  as=4.64  pd=32.58 ps=32.58 $ icp sink, unfiltered
xmri  iring nfilt vss   vss sky130_fd_pr__nfet_01v8     w=16   l=2        ad=4.64  as=4.64  pd=32.58 ps=32.58 $ iring sink
xmda  idac  nfilt vss   vss sky130_fd_pr__nfet_01v8     w=16   l=2        ad=4.64  as=4.64  pd=32.58 ps=32.58 $ idac sink

* gate filter, 334 kohm into 2 pF and the mirror gates, 200 kHz
xrf   ngate nfilt vss       sky130_fd_pr__res_high_po_0p35 l=334 $ 334 kohm
xcf   nfilt vss             sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xbyp  nfilt fast  ngate vss sky130_fd_pr__nfet_01v8     w=1    l=0.15     ad=0.29  as=0.29  pd=2.58  ps=2.58  $ bypass while fast

* -----------------------------------------------------------------------------
* vref divider and buffer
* -----------------------------------------------------------------------------
xdsw  dtop  pd_b  vdd   vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15     ad=1.16  as=1.16  pd=8.58  ps=8.58
xdsn  dbot  pd_n  vss   vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15     ad=0.244 as=0.244 pd=2.26  ps=2.26  $ matches xdsw on-resistance
xrd1  dtop  vdiv  vss       sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm
xrd2  vdiv  dbot  vss       sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm
xcd   vdiv  vss             sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, holds the input against the tail swing

* one-stage OTA in unity gain, compensated by its own load capacitor
xtail tail  ngate vss   vss sky130_fd_pr__nfet_01v8     w=16   l=2 m=15   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 300 uA tail
xina  vref  vref  tail  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 m=16 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ gm/ID 21, 0.94 uA/um at L 0.5
xinb  omir  vdiv  tail  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 m=16 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ gm/ID 21, 0.94 uA/um at L 0.5
xlda  omir  omir  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=10 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ gm/ID 11, 1.5 uA/um at L 0.5
xldb  vref  omir  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=10 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ gm/ID 11, 1.5 uA/um at L 0.5
xcref vref  vss             sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_pd_b  pd_b  vss 2f
cw_pbias pbias vss 5f
cw_gate1 gate1 vss 3f
cw_src2  src2  vss 2f
cw_kick  kick  vss 1f
cw_bleed1 bleed1 vss 1f
cw_bleed2 bleed2 vss 1f
cw_bleed5 bleed5 vss 1f
cw_ctop  ctop  vss 5f
cw_cdrn  cdrn  vss 2f
cw_cgate cgate vss 2f
cw_kickc kickc vss 1f
cw_bleed3 bleed3 vss 1f
cw_bleed4 bleed4 vss 1f
cw_bleed6 bleed6 vss 1f
cw_ngate ngate vss 5f
cw_nfilt nfilt vss 5f
cw_dtop  dtop  vss 1f
cw_dbot  dbot  vss 1f
cw_vdiv  vdiv  vss 2f
cw_tail  tail  vss 3f
cw_omir  omir  vss 3f
.ends bias
