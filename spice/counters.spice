* =============================================================================
* counters.spice       TSPC program counter with decoded swallow
* =============================================================================

* -----------------------------------------------------------------------------
* Shift flop, q takes the complement of d on the rising clock
* -----------------------------------------------------------------------------
* rst clears q while the prescaler holds clk high.
.subckt counters_flop vdd vss clk d rst rstn q
x1p         p       d       vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 85 ps tt, 105 ss into 5 fF
x1c         s1      clk     p       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x1n         s1      d       vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1r         s1      rst     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2p         s2      clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 85 ps tt, 105 ss into 5 fF
x2r         s2      rstn    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2n         s2      s1      m       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2c         m       clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3p         q       s2      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 125 ps tt, 153 ss into 10 fF
x3n         q       s2      k       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3c         k       clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_p        p       vss 1f
cw_s1       s1      vss 2f
cw_s2       s2      vss 2f
cw_m        m       vss 1f
cw_k        k       vss 1f
.ends counters_flop

.subckt counters vdd vss clk p0 p1 p2 s0 s1 s2 rst mod fbraw

* -----------------------------------------------------------------------------
* Reset and taps
* -----------------------------------------------------------------------------
* rst is taken as it comes: the prescaler holds clk high while rst is high and
* gives its first edge several ring cycles after rst falls. p2 is 1 for every
* legal P (4 to 6) and is not needed.
xirstp      rstn    rst     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 125 ps tt, 153 ss into 10 fF
xirstn      rstn    rst     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1p       p1n     p1      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xip1n       p1n     p1      vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Program counter
* -----------------------------------------------------------------------------
* Three flops in a twisted ring: b' = a, c' = b and a' = nor(b and (tap_b or
* not a), c and tap_c). Tap b alone counts 4 states, both taps 5 and tap c
* alone 6:
*     P = 4   100 110 011 001
*     P = 5   100 110 011 001 000
*     P = 6   100 110 111 011 001 000        (states as a b c)
* Only one flop changes on each edge, so the decodes below do not glitch.
* Reset holds 110, the state after the feedback state 100, so the first
* period after the release is a whole one.
*
* The b and not a term only acts at P = 6, where it sends the stray state 010
* to 001. Without it 010 and 101 lead to each other and fbraw comes every two
* prescaler cycles until the next reset. Every stray state now joins the count
* within two edges at every P.
xa1n1       a_1     b       a_n1    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap b, 85 ps tt, 105 ss into 5 fF
xa1n2       a_n1    p1n     a_n0    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n6       a_n1    an      a_n0    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stray 010 at P = 6, off the count's timed edges
xa1n3       a_1     c       a_n2    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap c
xa1n4       a_n2    p1      a_n0    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n5       a_n2    p0      a_n0    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1r        a_n0    rstn    vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the pull-down in reset
xa1p1       a_p1    b       vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to 4 PMOS in series at P = 4
xa1p2       a_p4    p1n     vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1p6       a_p1    an      a_p4    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds a_1 in 110 at P = 6 only
xa1p3       a_p2    c       a_p1    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1p4       a_p3    p1      a_p1    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1p5       a_p2    p0      a_p3    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1c        a_1     clk     a_p2    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1s        a_1     rstn    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a at 1 in reset
xa2p        a_2     clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 85 ps tt, 105 ss into 5 fF
xa2n        a_2     a_1     a_m     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2c        a_m     clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3p        a       a_2     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 125 ps tt, 153 ss into 10 fF
xa3n        a       a_2     a_k     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3c        a_k     clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xfb         vdd vss clk a  rst rstn bn counters_flop $ holds bn = 0 in reset
xfc         vdd vss clk bn rst rstn c  counters_flop $ holds c = 0 in reset

* -----------------------------------------------------------------------------
* Complements
* -----------------------------------------------------------------------------
xianp       an      a       vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 85 ps tt, 105 ss into 5 fF
xiann       an      a       vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibp        b       bn      vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 85 ps tt, 105 ss into 5 fF
xibn        b       bn      vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicp        cn      c       vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 85 ps tt, 105 ss into 5 fF
xicn        cn      c       vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Feedback output
* -----------------------------------------------------------------------------
* fbraw = a and not b, high for the one state 100 of each period
xfop1       fo_p    an      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor, 85 ps tt, 105 ss into 5 fF
xfop2       fbraw   b       fo_p    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfon1       fbraw   an      vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfon2       fbraw   b       vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Swallow decode
* -----------------------------------------------------------------------------
* The swallow count needs no counter of its own: mod is high in S of the four
* states that every P passes through, so each period holds S cycles of 5.
*     s0      110                 b and cn
*     s1      011 001             an and c
*     s2      100 110 011 001     a and cn, or an and c
* S = 3 takes s0 and s1 together. modn = not mod.
*
* The prescaler adds the extra cycle in the state after the one that raised
* mod, and the feedback edge comes one prescaler cycle after fbraw, so a period
* runs from the entry into 110 to the next. s0 is taken in 110 and not in 100,
* so that its extra cycle stays in the period. Taken in 100, it fell into 110
* of the next period, and the first period after a reset, which has no 100
* before it, was one ring cycle short at odd S.
xmn1        modn    s0      mo_n1   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi, 125 ps tt, 153 ss into 10 fF
xmn2        mo_n1   b       mo_n6   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 in series, mod has a prescaler cycle
xmn10       mo_n6   cn      vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3        modn    s1      mo_n2   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4        modn    s2      mo_n2   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn5        mo_n2   an      mo_n3   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn6        mo_n3   c       vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn7        modn    s2      mo_n4   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn8        mo_n4   a       mo_n5   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn9        mo_n5   cn      vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1        mo_p1   s0      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 PMOS in series at most
xmp2        mo_p1   b       vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp10       mo_p1   cn      vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp3        mo_p3   s1      mo_p1   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp4        mo_p2   s2      mo_p3   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp5        mo_p2   an      mo_p1   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp6        mo_p2   c       mo_p1   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp7        modn    s2      mo_p2   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp8        modn    a       mo_p2   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp9        modn    cn      mo_p2   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
ximp        mod     modn    vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 76 ps tt, 90 ss into 10 fF
ximn        mod     modn    vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_rstn     rstn    vss 4f
cw_p1n      p1n     vss 2f
cw_a_n0     a_n0    vss 1f
cw_a_n1     a_n1    vss 1f
cw_a_n2     a_n2    vss 1f
cw_a_p1     a_p1    vss 1f
cw_a_p2     a_p2    vss 1f
cw_a_p3     a_p3    vss 1f
cw_a_p4     a_p4    vss 1f
cw_a_1      a_1     vss 2f
cw_a_2      a_2     vss 2f
cw_a_m      a_m     vss 1f
cw_a_k      a_k     vss 1f
cw_a        a       vss 3f
cw_an       an      vss 3f
cw_bn       bn      vss 3f
cw_b        b       vss 3f
cw_c        c       vss 3f
cw_cn       cn      vss 2f
cw_fo_p     fo_p    vss 1f
cw_mo_n1    mo_n1   vss 1f
cw_mo_n2    mo_n2   vss 1f
cw_mo_n3    mo_n3   vss 1f
cw_mo_n4    mo_n4   vss 1f
cw_mo_n5    mo_n5   vss 1f
cw_mo_n6    mo_n6   vss 1f
cw_mo_p1    mo_p1   vss 1f
cw_mo_p2    mo_p2   vss 1f
cw_mo_p3    mo_p3   vss 1f
cw_modn     modn    vss 2f

.ends counters
