* =============================================================================
* outbuf.spice         glitch-free clock output gate and taper
* =============================================================================

.subckt outbuf vdd vss in en out

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------
* Both flops and the NAND take this copy of the phase, so held moves only
* while clock is low whatever the phase's own edges and the buffer's delay.
xbuf1p      clock_b     in          vdd         vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.9 um on the ring phase, as the old flop clock and NAND input
xbuf1n      clock_b     in          vss         vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xbuf2p      clock       clock_b     vdd         vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ clock: 9 um of gate and 3 fF, 130 ps behind the phase at ss
xbuf2n      clock       clock_b     vss         vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbuf3p      clock_n     clock       vdd         vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock_n: 4.6 um of gate, 40 to 60 ps behind clock
xbuf3n      clock_n     clock       vss         vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Synchroniser flop
* -----------------------------------------------------------------------------
* out_en is asynchronous to the ring, so this flop may go metastable. It has
* a whole period, less the gate flop's setup, to settle.
xsmtn       sync_m      clock       en          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmtp       sync_m      clock_n     en          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmip       sync_mn     sync_m      vdd         vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ regeneration, tau about 20 ps at tt, -40 C
xsmin       sync_mn     sync_m      vss         vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xsmkp       sync_mk     sync_mn     vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper as strong as the gain stage it closes the loop with
xsmkn       sync_mk     sync_mn     vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmgn       sync_m      clock_n     sync_mk     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback gate wide so its resistance stays out of the loop
xsmgp       sync_m      clock       sync_mk     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsstn       sync_s      clock_n     sync_mn     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsstp       sync_s      clock       sync_mn     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssip       sync        sync_s      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gate flop's input alone
xssin       sync        sync_s      vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsskp       sync_sk     sync        vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsskn       sync_sk     sync        vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssgn       sync_s      clock       sync_sk     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xssgp       sync_s      clock_n     sync_sk     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Gate flop
* -----------------------------------------------------------------------------
xgmtn       gate_m      clock       sync        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgmtp       gate_m      clock_n     sync        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgmip       gate_mn     gate_m      vdd         vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ second stage resolves a late sync in the same way
xgmin       gate_mn     gate_m      vss         vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xgmkp       gate_mk     gate_mn     vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgmkn       gate_mk     gate_mn     vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgmgn       gate_m      clock_n     gate_mk     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgmgp       gate_m      clock       gate_mk     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgstn       gate_s      clock_n     gate_mn     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ held moves 100 to 200 ps after clock falls
xgstp       gate_s      clock       gate_mn     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgsip       held        gate_s      vdd         vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the NAND and keeper, 50 ps at tt, -40 C
xgsin       held        gate_s      vss         vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgskp       gate_sk     held        vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgskn       gate_sk     held        vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsgn       gate_s      clock       gate_sk     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsgp       gate_s      clock_n     gate_sk     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Gate
* -----------------------------------------------------------------------------
xgn1        n1          clock       g_n         vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock input, 2 um on the buffered clock
xgn2        g_n         held        vss         vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1        n1          clock       vdd         vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2        n1          held        vdd         vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Taper
* -----------------------------------------------------------------------------
xi1p        n2      n1      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 55 ps tt, 65 ss into 5 fF
xi1n        n2      n1      vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2p        n3      n2      vdd     vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 75 ps tt, 87 ss into 20 fF
xi2n        n3      n2      vss     vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p        out     n3      vdd     vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 82 ps tt, 94 ss into 50 fF, 5 um NMOS
xi3n        out     n3      vss     vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_clock_b  clock_b vss 1f
cw_clock    clock   vss 3f
cw_clock_n  clock_n vss 2f
cw_sync_m   sync_m  vss 1f
cw_sync_mn  sync_mn vss 1f
cw_sync_mk  sync_mk vss 1f
cw_sync_s   sync_s  vss 1f
cw_sync_sk  sync_sk vss 1f
cw_sync     sync    vss 1f
cw_gate_m   gate_m  vss 1f
cw_gate_mn  gate_mn vss 1f
cw_gate_mk  gate_mk vss 1f
cw_gate_s   gate_s  vss 1f
cw_gate_sk  gate_sk vss 1f
cw_held     held    vss 2f
cw_g_n      g_n     vss 1f
cw_n1       n1      vss 2f
cw_n2       n2      vss 3f
cw_n3       n3      vss 4f

.ends outbuf
