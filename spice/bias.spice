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
xoffq npump pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffd ndeg  pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xofff nfilt pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffv vref  pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
xpa   pbias pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=6  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 16, 0.16 uA/um at L 1
xpb   gate1 pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=6  ad=2.9 as=2.9 pd=20.58 ps=20.58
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
xpd   cdrn  ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma   cdrn  cgate vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 21, 0.15 uA/um at L 2
xmb   ctop  cdrn  cgate vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1   m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 24, 0.15 uA/um at L 1
xrc   cgate vss   vss       sky130_fd_pr__res_high_po_0p35 l=80 $ 81 kohm
xcc   cdrn  vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* Each kick node stays low while its loop carries no current, so its injector
* feeds the loop until the copy of the loop current pulls the kick node high.
xsns  kick  pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ core copy, 5.0 to 10.2 uA
xbld1 kick  pd_n  bleed1 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ bleed, 0.9 to 3.0 uA, most when fast and cold
xbld2 bleed1 pd_n bleed2 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xbld3 bleed2 pd_n bleed5 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xbld4 bleed5 pd_n vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xinj  gate1 kick  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ core injection
xsnc  kickc ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=8  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ CTAT copy, 2.9 to 4.6 uA, 1.5 x the bleed at ff, 1.89 V, -40 C
xblc1 kickc pd_n bleed3 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ bleed, as the core's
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
xmcp  icp   npump vss   vss sky130_fd_pr__nfet_01v8     w=16   l=2        ad=4.64  as=4.64  pd=32.58 ps=32.58 $ icp sink, unfiltered

* Pump reference from the beta multiplier alone. Its current rises with
* temperature and falls with the resistor corner, as the transconductor's gm
* per ring current falls and Rp rises, so the loop bandwidth holds: 2.0 to
* 3.1 MHz over the corners and their crossings against 1.5 to 3.7 with the
* PTAT and CTAT sum, counting the cp's range legs.
xp3p  npump pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PTAT, 17.5 uA at tt
xmrp  npump npump vss   vss sky130_fd_pr__nfet_01v8     w=15.4 l=2        ad=4.466 as=4.466 pd=31.38 ps=31.38 $ as xmr, 18 uA to the pump
xmri  iring nfilt sri   vss sky130_fd_pr__nfet_01v8     w=16   l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ iring sink, 160 uA, gm/ID 13 and 0.24 V degeneration
xmda  idac  nfilt sda   vss sky130_fd_pr__nfet_01v8     w=16   l=2 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ idac sink, 40 uA, two xmrd units for a DAC of twice the units

* The kit's resistor ignores m, so the sinks' units are drawn out.
xrri0 sri   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52 $ 1.5 kohm, eight xrrd units
xrri1 sri   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52
xrri2 sri   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52
xrri3 sri   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52
xrri4 sri   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52
xrri5 sri   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52
xrri6 sri   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52
xrri7 sri   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52
xrda0 sda   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52 $ 6.1 kohm, two xrrd units
xrda1 sda   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52

* Filtered reference. The ring and DAC sinks copy a degenerated diode of
* their own, so their gate-to-current gain is 3.2 /V rather than 13 /V and the
* filter's kT/C and the sinks' own noise reach the ring 4 times smaller.
* The vref tail keeps the plain diode xmr, because it has no headroom for
* 0.24 V of degeneration.
xp3d  ndeg  pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10.7 l=1 m=5  ad=3.1 as=3.1 pd=22 ps=22 $ PTAT share, as xp3 but 7% wider for 0.24 V less drain voltage
xped  ndeg  ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10.7 l=0.5 m=22 ad=3.1 as=3.1 pd=22 ps=22 $ CTAT share, as xp3d
xmrd  ndeg  ndeg  srd   vss sky130_fd_pr__nfet_01v8     w=16   l=2        ad=4.64  as=4.64  pd=32.58 ps=32.58 $ gm/ID 13, 1.25 uA/um at L 2
xrrd  srd   vss   vss       sky130_fd_pr__res_high_po_1p41 l=52        $ 12.2 kohm, 0.24 V at 20 uA

* gate filter, 1 Mohm into 2 pF and the sink gates, 56 kHz
xrf   ndeg  nfilt vss       sky130_fd_pr__res_high_po_0p35 l=1000 $ 1.0 Mohm
xcf   nfilt vss             sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* The bypass is a wide lvt device because the degenerated gate sits near 1.0 V
* at ss and -40 C, where a regular 1/0.15 device with its body effect stays off
* at 1.71 V and start-up waits on the 1 Mohm filter.
xbyp  nfilt fast  ndeg  vss sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bypass while fast, 49 kohm at ss, 1.71 V, -40 C

* -----------------------------------------------------------------------------
* vref divider and buffer
* -----------------------------------------------------------------------------
xdsw  dtop  pd_b  vdd   vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15     ad=1.16  as=1.16  pd=8.58  ps=8.58
xdsn  dbot  pd_n  vss   vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15     ad=0.244 as=0.244 pd=2.26  ps=2.26  $ matches xdsw on-resistance
xrd1  dtop  vdiv  vss       sky130_fd_pr__res_high_po_0p35 l=128 $ 128 kohm
xrd2  vdiv  dbot  vss       sky130_fd_pr__res_high_po_0p35 l=128
xcd   vdiv  vss             sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, holds the input against the tail swing

* one-stage OTA in unity gain, compensated by its own load capacitor
xtail tail  ngate vss   vss sky130_fd_pr__nfet_01v8     w=16   l=2 m=15   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 300 uA tail
xina  vref  vref  tail  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 m=16 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ gm/ID 21, 0.94 uA/um at L 0.5
xinb  omir  vdiv  tail  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 m=16 ad=2.9   as=2.9   pd=20.58 ps=20.58
xlda  omir  omir  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=10 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ gm/ID 11, 1.5 uA/um at L 0.5
xldb  vref  omir  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=10 ad=2.9   as=2.9   pd=20.58 ps=20.58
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
cw_npump npump vss 3f
cw_nfilt nfilt vss 5f
cw_ndeg  ndeg  vss 5f
cw_sri   sri   vss 3f
cw_sda   sda   vss 2f
cw_srd   srd   vss 2f
cw_dtop  dtop  vss 1f
cw_dbot  dbot  vss 1f
cw_vdiv  vdiv  vss 2f
cw_tail  tail  vss 3f
cw_omir  omir  vss 3f
.ends bias
