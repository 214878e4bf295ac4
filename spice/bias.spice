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
xoffs pcas  pd_n vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xofft pcao  pd_n vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffn ncas  pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoffo ncao  pd_b vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
* Every PMOS mirror below sits under a cascode, on pcas in the two loops and
* on pcao at the outputs, each diode taking its gate from its cascode's drain,
* so all PMOS mirrors see one drain voltage at any supply. xm2's drain follows
* the supply through pbias, so it has a cascode on ncas. xm1 is a diode and
* needs none.
xpa   pma   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=6  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 16, 0.16 uA/um at L 1
xpca  pbias pcas  pma   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 16, 0.35 uA/um at L 0.5, gm/gds 140
xpb   pmb   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=6  ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcb  gate1 pcas  pmb   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1   gate1 gate1 vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2      ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 18, 0.9 uA/um at L 2
xnc2  pbias ncas  nm2   vss sky130_fd_pr__nfet_01v8_lvt w=5    l=1 m=2  ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 17, 1.0 uA/um at L 1, gm/gds 80
xm2   nm2   gate1 src2  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 24, 0.05 uA/um at L 2
xrs   src2  vss   vss       sky130_fd_pr__res_high_po_1p41 l=48.2 $ 11.4 kohm, 10.5 uA at tt with xm2 at 0.19 V

* -----------------------------------------------------------------------------
* Cascode biases
* -----------------------------------------------------------------------------
* pcas and ncas are long diodes on a copy of the core current, each in series
* with 1.5 Rs of the xrs kind. Against the short cascodes a long diode leaves
* the mirrors 0.08 V (PMOS) and 0.15 V (NMOS) at any current, and the resistor
* adds 0.16 V at tt, PTAT as the mirrors' saturation voltage is. With
* resistors alone xm2 fell into triode at low current and the core found a
* second operating point near 2 uA.
* The generators take gate1 and pg alone, never the cascode biases, because a
* generator cascoded by the other's bias left the operating point to gmin
* stepping that failed with device bypass. xgs is a self-cascode instead.
* The output cascodes have biases of their own (pcao, ncao), so the switching
* that the ring and pump put on the outputs stays out of the core.
xgs   ngs   gate1 vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2      ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xm1
xgst  pcas  gate1 ngs   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 x xgs's W/L, 9.2 uA at tt
xrgp  pg    pcas  vss       sky130_fd_pr__res_high_po_1p41 l=75 $ 17.7 kohm
xgp   pg    pg    vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=2 m=3   ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 12, 0.31 uA/um at L 2
xgc   ncas  pg    vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=2 m=3   ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xgp, gm/gds 860
xgn   ncas  ncas  nres  vss sky130_fd_pr__nfet_01v8     w=5    l=4 m=2   ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 11, 0.92 uA/um at L 4
xrgn  nres  vss   vss       sky130_fd_pr__res_high_po_1p41 l=75 $ 17.7 kohm
xgso  ngso  gate1 vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2      ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xgs
xgsq  pcao  gate1 ngso  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xgst
xrgq  pgo   pcao  vss       sky130_fd_pr__res_high_po_1p41 l=75 $ as xrgp
xgpo  pgo   pgo   vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=2 m=3   ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xgp
xgco  ncao  pg    vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=2 m=3   ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xgc
xgno  ncao  ncao  nreo  vss sky130_fd_pr__nfet_01v8     w=5    l=4 m=2   ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xgn
xrgo  nreo  vss   vss       sky130_fd_pr__res_high_po_1p41 l=75 $ as xrgn

* -----------------------------------------------------------------------------
* CTAT share
* -----------------------------------------------------------------------------
* VGS/R loop: xma holds its own VGS across xrc, and that current falls when hot
* while the beta multiplier's rises. The two are summed into the master.
* xcc makes cdrn the dominant pole. Without it, or with a large xma, the loop
* rings for microseconds after start-up at ff and -40 C.
xpc   pmc   ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, 0.05 uA/um at L 0.5
xpcc  ctop  pcas  pmc   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 17, 0.28 uA/um at L 0.5
xpd   pmd   ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcd  cdrn  pcas  pmd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma   cdrn  cgate vss   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 21, 0.15 uA/um at L 2
xmb   ctop  cdrn  cgate vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1   m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 24, 0.15 uA/um at L 1
xrc   cgate vss   vss       sky130_fd_pr__res_high_po_0p35 l=80 $ 81 kohm
xcc   cdrn  vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* Each kick node stays low while its loop carries no current, so its injector
* feeds the loop until the copy of the loop current pulls the kick node high.
xsns  pks   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=4    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ core copy, 5.0 to 10.2 uA
xsnk  kick  pcas  pks   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=2  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ off until pcas is biased, as pbias floats then
xbld1 kick  pd_n  bleed1 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ bleed, 0.9 to 3.0 uA, most when fast and cold
xbld2 bleed1 pd_n bleed2 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xbld3 bleed2 pd_n bleed5 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xbld4 bleed5 pd_n vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xinj  gate1 kick  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ core injection
xsnc  pkc   ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=8  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ CTAT copy, 2.9 to 4.6 uA, 1.5 x the bleed at ff, 1.89 V, -40 C
xsnq  kickc pcas  pkc   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=2  ad=2.9   as=2.9   pd=20.58 ps=20.58
xblc1 kickc pd_n bleed3 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ bleed, as the core's
xblc2 bleed3 pd_n bleed4 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xblc3 bleed4 pd_n bleed6 vss sky130_fd_pr__nfet_01v8    w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xblc4 bleed6 pd_n vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=8        ad=0.122 as=0.122 pd=1.42  ps=1.42
xinc  cdrn  kickc vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1        ad=0.122 as=0.122 pd=1.42  ps=1.42  $ CTAT injection

* -----------------------------------------------------------------------------
* Output mirrors
* -----------------------------------------------------------------------------
xp3   pmr   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=5  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PTAT share, 9 uA
xpe   pmr   ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=22 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ CTAT share, 10 uA
xpcr  ngate pcao  pmr   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode of both shares

* The vref tail's drain follows vref, and so half the supply, and has no room
* for a cascode at ss, 1.71 V, -40 C (0.22 V). Its diode's cascode is a copy
* of the buffer's input device on the buffer's input instead, so xmr's drain
* follows the tail node and xtail copies at its own drain voltage. The gate
* takes vref through a 3 MHz filter, so that the pump's and the ring's
* switching on vref stays off ngate.
xrq   vref  vrefq vss       sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
xcq   vrefq vss             sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
xcr   ngate vrefq nmr   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 m=2  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ gm/ID 20, 0.95 uA/um at L 0.5, as xina
xmr   nmr   ngate vss   vss sky130_fd_pr__nfet_01v8     w=15.7 l=2        ad=4.553 as=4.553 pd=31.98 ps=31.98 $ gm/ID 13, 1.25 uA/um at L 2
xmcp  nmc   npump vss   vss sky130_fd_pr__nfet_01v8     w=16   l=2        ad=4.64  as=4.64  pd=32.58 ps=32.58 $ icp sink, unfiltered
xncp  icp   ncao  nmc   vss sky130_fd_pr__nfet_01v8_lvt w=5    l=1 m=4  ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 18, 0.9 uA/um at L 1

* Pump reference from the beta multiplier alone. Its current rises with
* temperature and falls with the resistor corner, as the transconductor's gm
* per ring current falls and Rp rises, so the loop bandwidth holds: 2.0 to
* 3.1 MHz over the corners and their crossings against 1.5 to 3.7 with the
* PTAT and CTAT sum, counting the cp's range legs.
xp3p  pmp   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PTAT, 17.5 uA at tt
xpcp  npump pcao  pmp   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnrp  npump ncao  nmp   vss sky130_fd_pr__nfet_01v8_lvt w=5    l=1 m=4  ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xncp, so xmcp copies at its own drain voltage
xmrp  nmp   npump vss   vss sky130_fd_pr__nfet_01v8     w=15.4 l=2        ad=4.466 as=4.466 pd=31.38 ps=31.38 $ gm/ID 13, 1.25 uA/um at L 2, 18 uA to the pump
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
* 0.24 V of degeneration. The ring and DAC sinks have no room for a cascode
* either (0.47 to 0.51 V at their drains at ss, 1.71 V, -40 C).
xp3d  pmg   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10.63 l=1 m=5 ad=3.08 as=3.08 pd=21.84 ps=21.84 $ PTAT share, as xp3 but 6% wider for 20 uA
xped  pmg   ctop  vdd   vdd sky130_fd_pr__pfet_01v8     w=10.63 l=0.5 m=22 ad=3.08 as=3.08 pd=21.84 ps=21.84 $ CTAT share, as xp3d
xpcg  ndeg  pcao  pmg   vdd sky130_fd_pr__pfet_01v8     w=10   l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode of both shares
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
cw_pma   pma   vss 2f
cw_pmb   pmb   vss 2f
cw_nm2   nm2   vss 2f
cw_pg    pg    vss 2f
cw_pcas  pcas  vss 5f
cw_ncas  ncas  vss 4f
cw_nres  nres  vss 1f
cw_ngs   ngs   vss 1f
cw_ngso ngso vss 1f
cw_pcao pcao vss 5f
cw_pgo pgo vss 2f
cw_ncao ncao vss 4f
cw_nreo nreo vss 1f
cw_pks   pks   vss 1f
cw_nmr   nmr   vss 2f
cw_vrefq vrefq vss 1f
cw_pkc   pkc   vss 1f
cw_pmc   pmc   vss 2f
cw_pmd   pmd   vss 2f
cw_pmr   pmr   vss 2f
cw_pmg   pmg   vss 2f
cw_pmp   pmp   vss 2f
cw_nmc   nmc   vss 2f
cw_nmp   nmp   vss 2f
.ends bias
