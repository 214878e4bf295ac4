* =============================================================================
* prescaler.spice      TSPC 4/5 prescaler on a 2/3 core
* =============================================================================

.subckt prescaler vdd vss clk rst mod out

* -----------------------------------------------------------------------------
* Reset sampler
* -----------------------------------------------------------------------------
* rst comes from logic on the reference clock. This flop takes it on the ring
* edge, so the core always leaves reset on a whole ring edge, and only the
* sampling edge itself is uncertain. rstn is low while the core is held.
xsync1p     sync_p  rst     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 85 ps tt, 105 ss into 5 fF
xsync1c     sync_1  clk     sync_p  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsync1n     sync_1  rst     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync2p     sync_2  clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 55 ps tt, 65 ss into 5 fF
xsync2n     sync_2  sync_1  sync_m  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsync2c     sync_m  clk     vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsync3p     rstn    sync_2  vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 76 ps tt, 90 ss into 10 fF
xsync3n     rstn    sync_2  sync_k  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsync3c     sync_k  clk     vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresp       reset   rstn    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 85 ps tt, 105 ss into 5 fF
xresn       reset   rstn    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Divide-by-2/3 core
* -----------------------------------------------------------------------------
* a' = nor(a, b) and b' = a and c, so c = 1 holds a low for one more clock.
* In reset a is held at 1 and b falls to 0, so the first clock after the
* release always takes a low.
xfa1n1      fa_1    a       fa_n    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 PMOS in series, 85 ps tt, 105 ss into 5 fF
xfa1n2      fa_1    b       fa_n    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa1r       fa_n    rstn    vss     vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the pull-down in reset
xfa1p1      fa_p0   a       vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa1p2      fa_p1   b       fa_p0   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa1c       fa_1    clk     fa_p1   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa1s       fa_1    rstn    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a at 1 in reset
xfa2p       fa_2    clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 55 ps tt, 65 ss into 5 fF
xfa2n       fa_2    fa_1    fa_m    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa2c       fa_m    clk     vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa3p       a       fa_2    vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 76 ps tt, 90 ss into 10 fF
xfa3n       a       fa_2    fa_k    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa3c       fa_k    clk     vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xiap        ab      a       vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 76 ps tt, 90 ss into 10 fF
xian        ab      a       vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xfb1n1      fb_1    ab      vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 85 ps tt, 105 ss into 5 fF
xfb1n2      fb_1    cb      vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb1p1      fb_p0   ab      vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1p2      fb_p1   cb      fb_p0   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1c       fb_1    clk     fb_p1   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb2p       fb_2    clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 55 ps tt, 65 ss into 5 fF
xfb2n       fb_2    fb_1    fb_m    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2c       fb_m    clk     vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb3p       b       fb_2    vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 55 ps tt, 65 ss into 5 fF
xfb3n       b       fb_2    fb_k    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb3c       fb_k    clk     vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Divide-by-2 and swallow control
* -----------------------------------------------------------------------------
* x toggles on the falling edge of a, and out rises as x falls. c = mod and x
* is taken at the end of the x = 1 half, so mod has a whole prescaler cycle to
* settle and its extra clock lands in the next cycle. In reset ab sits low and
* xfxr holds x at 0, so out stays high and the counters see no edge.
xfx1n       fx_1    x       vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ toggle flop, 85 ps tt, 105 ss into 5 fF
xfx1p       fx_p0   x       vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfx1c       fx_1    ab      fx_p0   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfx2p       fx_2    ab      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 55 ps tt, 65 ss into 5 fF
xfx2n       fx_2    fx_1    fx_m    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfx2c       fx_m    ab      vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfx3p       x       fx_2    vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 76 ps tt, 90 ss into 10 fF
xfx3n       x       fx_2    fx_k    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfx3c       fx_k    ab      vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfxr        x       reset   vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears x in reset

xncn1       cb      mod     nc_n    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swallow nand, 85 ps tt, 105 ss into 5 fF
xncn2       nc_n    x       vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xncp1       cb      mod     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xncp2       cb      x       vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------
xiop        out     x       vdd     vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 75 ps tt, 87 ss into 20 fF, counters and retime
xion        out     x       vss     vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_sync_p   sync_p  vss 1f
cw_sync_1   sync_1  vss 2f
cw_sync_2   sync_2  vss 2f
cw_sync_m   sync_m  vss 1f
cw_sync_k   sync_k  vss 1f
cw_rstn     rstn    vss 3f
cw_reset    reset   vss 2f
cw_fa_n     fa_n    vss 1f
cw_fa_p0    fa_p0   vss 1f
cw_fa_p1    fa_p1   vss 1f
cw_fa_1     fa_1    vss 2f
cw_fa_2     fa_2    vss 2f
cw_fa_m     fa_m    vss 1f
cw_fa_k     fa_k    vss 1f
cw_a        a       vss 3f
cw_ab       ab      vss 3f
cw_fb_p0    fb_p0   vss 1f
cw_fb_p1    fb_p1   vss 1f
cw_fb_1     fb_1    vss 2f
cw_fb_2     fb_2    vss 2f
cw_fb_m     fb_m    vss 1f
cw_fb_k     fb_k    vss 1f
cw_b        b       vss 2f
cw_fx_p0    fx_p0   vss 1f
cw_fx_1     fx_1    vss 2f
cw_fx_2     fx_2    vss 2f
cw_fx_m     fx_m    vss 1f
cw_fx_k     fx_k    vss 1f
cw_x        x       vss 3f
cw_cb       cb      vss 2f
cw_nc_n     nc_n    vss 1f

.ends prescaler
