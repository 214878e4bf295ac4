dividers bench: feedback and monitor dividers from three clock phases
* =============================================================================
* dividers.sp          feedback and monitor dividers, realignment, stray states
* =============================================================================
.include $ROOT/benches/kit.spice
.include $ROOT/spice/prescaler.spice
.include $ROOT/spice/counters.spice
.include $ROOT/spice/retime.spice
.include $ROOT/spice/div32.spice
.include $ROOT/spice/outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -----------------------------------------------------------------------------
* Run kinds
* -----------------------------------------------------------------------------
* kind = 0   count: N steps and the monitor divider at the fastest band
* kind = 1   realignment: four releases of rst at the lock frequency
* kind = 2   stray: the program counter starts in a state that its P never visits
* The monitor divider is held in reset outside the count run.
.param kind=0 tfast=454.55p tslow=1000.00p
.param period={kind == 1 ? tslow : tfast}
.param start={kind == 1 ? 0.8n : 0}
.param start_a=1 start_b=1 start_c=0
vsup vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Clock phases
* -----------------------------------------------------------------------------
* p1 follows p0 by two thirds of a period and p2 by one third, as in the ring,
* each from a pulse source through 100 ohm and a kit inverter.
vclk0   src0   0 pulse(0 {vdd} {start} 40p 40p {period/2-40p} {period})
rsrc0   src0   drive0 100
xdrive0 drive0 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_2
vclk1   src1   0 pulse(0 {vdd} {start+2*period/3} 40p 40p {period/2-40p} {period})
rsrc1   src1   drive1 100
xdrive1 drive1 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Ratio and reset
* -----------------------------------------------------------------------------
* N steps from 16 to 24, one feedback period each, in the x = 0 half of the
* counter state that raises fbraw. The realignment and stray runs give these
* sources their own values.
vpbit0  pbit0v 0 pwl(0 0 41.636n 0 41.686n {vdd} 80.727n {vdd} 80.777n 0)
vpbit1  pbit1v 0 pwl(0 0 80.727n 0 80.777n {vdd})
vpbit2  pbit2v 0 pwl(0 {vdd})
vsbit0  sbit0v 0 pwl(0 0 17.091n 0 17.141n {vdd} 24.818n {vdd} 24.868n 0 33.000n 0 33.050n {vdd} 41.636n {vdd} 41.686n 0 50.727n 0 50.777n {vdd} 60.273n {vdd} 60.323n 0 70.273n 0 70.323n {vdd} 80.727n {vdd} 80.777n 0)
vsbit1  sbit1v 0 pwl(0 0 24.818n 0 24.868n {vdd} 41.636n {vdd} 41.686n 0 60.273n 0 60.323n {vdd} 80.727n {vdd} 80.777n 0)
vsbit2  sbit2v 0 pwl(0 0)
vreset   resetv 0 pwl(0 {vdd} 4.000n {vdd} 4.050n 0)
rpbit0   pbit0v pbit0 100
rpbit1   pbit1v pbit1 100
rpbit2   pbit2v pbit2 100
rsbit0   sbit0v sbit0 100
rsbit1   sbit1v sbit1 100
rsbit2   sbit2v sbit2 100
rreset   resetv reseti 100
xreset   reseti 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
ven      env 0 {vdd}
renable  env en 100

* -----------------------------------------------------------------------------
* Dividers
* -----------------------------------------------------------------------------
* rst goes to the prescaler and the counters alike, as in the top level.
xpre     vdd 0 p0 rst mod pre prescaler
xcount   vdd 0 pre pbit0 pbit1 pbit2 sbit0 sbit1 sbit2 rst mod fbraw counters
xret     vdd 0 pre p1 fbraw fb retime
xout     vdd 0 p0 en clk_out outbuf
vclk2    src2   0 pulse(0 {kind == 0 ? vdd : 0} {period/3} 40p 40p {period/2-40p} {period})
rsrc2    src2   drive2 100
xdrive2  drive2 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
vmonitor monitorv 0 pwl(0 {vdd} 4.000n {vdd} 4.050n {kind == 0 ? 0 : vdd})
rmonitor monitorv monitori 100
xmonrst  monitori 0 0 vdd vdd mon_rst sky130_fd_sc_hd__buf_2
xdiv     vdd 0 p2 mon_rst mon div32
xmon     mon monitor_d 0 0 vdd vdd monitor_q sky130_fd_sc_hd__dfxtp_1
xmoni    monitor_q 0 0 vdd vdd monitor_d sky130_fd_sc_hd__inv_2
cw_p2    p2 0 5f
cw_mon   mon 0 10f

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
xpfd     fb 0 0 vdd vdd pfd_in sky130_fd_sc_hd__inv_2
xsearch  fb search_d 0 0 vdd vdd search_q sky130_fd_sc_hd__dfxtp_1
xsearchi search_q 0 0 vdd vdd search_d sky130_fd_sc_hd__inv_2
xtree    clk_out 0 0 vdd vdd tree sky130_fd_sc_hd__clkbuf_16
cw_p0    p0 0 8f
cw_p1    p1 0 5f
cw_pre   pre 0 5f
cw_mod   mod 0 3f
cw_fbraw fbraw 0 3f
cw_fb    fb 0 10f
cw_out   clk_out 0 50f

* -----------------------------------------------------------------------------
* Program counter start state
* -----------------------------------------------------------------------------
* The count and realignment runs start in the reset state 110 (a b c), which
* rst holds anyway. Each flop's three storage nodes are set, so that a stray
* state stands whichever level the prescaler output has at the start.
.ic v(xcount.a)={vdd*start_a} v(xcount.a_1)={vdd*start_a} v(xcount.a_2)={vdd*(1-start_a)}
.ic v(xcount.bn)={vdd*(1-start_b)} v(xcount.xfb.s1)={vdd*(1-start_b)} v(xcount.xfb.s2)={vdd*start_b}
.ic v(xcount.c)={vdd*start_c} v(xcount.xfc.s1)={vdd*start_c} v(xcount.xfc.s2)={vdd*(1-start_c)}

.control
set num_threads=1
set tfast = 454.55e-12
set tslow = 1000e-12
op
let supply = v(vdd)
set vs = $&supply
let half = supply/2
set vhalf = $&half
destroy all

* -----------------------------------------------------------------------------
* Count: feedback periods and the monitor divider at the fastest band
* -----------------------------------------------------------------------------
tran 50p 95.0n
meas tran period16 trig v(fb) val=$vhalf rise=1 td=4n targ v(fb) val=$vhalf rise=2 td=4n
meas tran period17 trig v(fb) val=$vhalf rise=2 td=4n targ v(fb) val=$vhalf rise=3 td=4n
meas tran period18 trig v(fb) val=$vhalf rise=3 td=4n targ v(fb) val=$vhalf rise=4 td=4n
meas tran period19 trig v(fb) val=$vhalf rise=4 td=4n targ v(fb) val=$vhalf rise=5 td=4n
meas tran period20 trig v(fb) val=$vhalf rise=5 td=4n targ v(fb) val=$vhalf rise=6 td=4n
meas tran period21 trig v(fb) val=$vhalf rise=6 td=4n targ v(fb) val=$vhalf rise=7 td=4n
meas tran period22 trig v(fb) val=$vhalf rise=7 td=4n targ v(fb) val=$vhalf rise=8 td=4n
meas tran period23 trig v(fb) val=$vhalf rise=8 td=4n targ v(fb) val=$vhalf rise=9 td=4n
meas tran period24 trig v(fb) val=$vhalf rise=9 td=4n targ v(fb) val=$vhalf rise=10 td=4n
let miscounts = (abs(period16/$tfast - 16) gt 0.5) + (abs(period17/$tfast - 17) gt 0.5) + (abs(period18/$tfast - 18) gt 0.5) + (abs(period19/$tfast - 19) gt 0.5) + (abs(period20/$tfast - 20) gt 0.5) + (abs(period21/$tfast - 21) gt 0.5) + (abs(period22/$tfast - 22) gt 0.5) + (abs(period23/$tfast - 23) gt 0.5) + (abs(period24/$tfast - 24) gt 0.5)
meas tran release_fast when v(rst)=$vhalf fall=1 td=3.8n
meas tran first_fast when v(fb)=$vhalf rise=1 td=3.8n
let realign_fast_cycles = (first_fast - release_fast)/$tfast
meas tran mon1 trig v(mon) val=$vhalf rise=2 td=4n targ v(mon) val=$vhalf rise=3 td=4n
meas tran mon2 trig v(mon) val=$vhalf rise=3 td=4n targ v(mon) val=$vhalf rise=4 td=4n
meas tran mon3 trig v(mon) val=$vhalf rise=4 td=4n targ v(mon) val=$vhalf rise=5 td=4n
meas tran mon4 trig v(mon) val=$vhalf rise=5 td=4n targ v(mon) val=$vhalf rise=6 td=4n
let shortest = mon1
let shortest = mon2 lt shortest ? mon2 : shortest
let shortest = mon3 lt shortest ? mon3 : shortest
let shortest = mon4 lt shortest ? mon4 : shortest
let longest = mon1
let longest = mon2 gt longest ? mon2 : longest
let longest = mon3 gt longest ? mon3 : longest
let longest = mon4 gt longest ? mon4 : longest
let div32_low = floor(shortest/$tfast + 0.5)
let div32_high = floor(longest/$tfast + 0.5)
let div32_ratio = div32_low*(div32_high le div32_low)
let error = abs(mon1 - 32*$tfast)
let error = abs(mon2 - 32*$tfast) gt error ? abs(mon2 - 32*$tfast) : error
let error = abs(mon3 - 32*$tfast) gt error ? abs(mon3 - 32*$tfast) : error
let error = abs(mon4 - 32*$tfast) gt error ? abs(mon4 - 32*$tfast) : error
let div32_error_ps = 1e12*error
print miscounts
print realign_fast_cycles
print div32_ratio
print div32_error_ps
destroy all

* -----------------------------------------------------------------------------
* Realignment at the lock frequency
* -----------------------------------------------------------------------------
* The ring flop takes the falling edge of p1. Data comes a fixed delay after p0,
* so the margins at other lock periods follow from this run: the setup side
* shrinks by 7/6 of the period change (N = 24) and the hold side by 1/6 (N = 16).
*
* The prescaler samples rst on the rising p0 edge just before its rstn rises.
* Latency counts ring cycles from that edge to the first feedback edge, less N,
* so it is the same at every release when the new N is taken. Offset counts
* from rst itself and spans a ring period over the release phases, so its
* worst value lies within a quarter period above the worst of the four.
alterparam kind = 1
reset
alter @vpbit0[pwl] = [ 0 0 29.425e-9 0 29.475e-9 $vs 57.675e-9 $vs 57.725e-9 0 ]
alter @vpbit1[pwl] = [ 0 0 57.675e-9 0 57.725e-9 $vs 88.925e-9 $vs 88.975e-9 0 ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 29.425e-9 0 29.475e-9 $vs 57.675e-9 $vs 57.725e-9 0 88.925e-9 0 88.975e-9 $vs ]
alter @vsbit1[pwl] = [ 0 0 88.925e-9 0 88.975e-9 $vs ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 $vs 8.425e-9 $vs 8.475e-9 0 27.425e-9 0 27.475e-9 $vs 31.675e-9 $vs 31.725e-9 0 55.675e-9 0 55.725e-9 $vs 59.925e-9 $vs 59.975e-9 0 86.925e-9 0 86.975e-9 $vs 91.175e-9 $vs 91.225e-9 0 ]
tran 50p 113.5n
meas tran clock_ref when v(p1)=$vhalf fall=1 td=3.8n
meas tran ring_ref when v(p0)=$vhalf rise=1 td=3.8n
meas tran rst_fall1 when v(rst)=$vhalf fall=1 td=8.150n
meas tran sampled1 when v(xpre.rstn)=$vhalf rise=1 td=8.150n
meas tran first1 when v(fb)=$vhalf rise=1 td=8.150n
meas tran data1 when v(xret.q1n)=$vhalf fall=1 td=8.150n
let phase1 = (data1 - clock_ref)/$tslow
let setup1 = (ceil(phase1) - phase1)*$tslow
let hold1 = (phase1 - floor(phase1))*$tslow
let edge1 = ring_ref + floor((sampled1 - ring_ref)/$tslow)*$tslow
let lead1_ps = 1e12*(edge1 - rst_fall1)
let latency1 = (first1 - edge1)/$tslow - 16
let offset1_ns = 1e9*(first1 - rst_fall1 - 16*$tslow)
meas tran rst_fall2 when v(rst)=$vhalf fall=1 td=31.400n
meas tran sampled2 when v(xpre.rstn)=$vhalf rise=1 td=31.400n
meas tran first2 when v(fb)=$vhalf rise=1 td=31.400n
meas tran data2 when v(xret.q1n)=$vhalf fall=1 td=31.400n
let phase2 = (data2 - clock_ref)/$tslow
let setup2 = (ceil(phase2) - phase2)*$tslow
let hold2 = (phase2 - floor(phase2))*$tslow
let edge2 = ring_ref + floor((sampled2 - ring_ref)/$tslow)*$tslow
let lead2_ps = 1e12*(edge2 - rst_fall2)
let latency2 = (first2 - edge2)/$tslow - 21
let offset2_ns = 1e9*(first2 - rst_fall2 - 21*$tslow)
meas tran rst_fall3 when v(rst)=$vhalf fall=1 td=59.650n
meas tran sampled3 when v(xpre.rstn)=$vhalf rise=1 td=59.650n
meas tran first3 when v(fb)=$vhalf rise=1 td=59.650n
meas tran data3 when v(xret.q1n)=$vhalf fall=1 td=59.650n
let phase3 = (data3 - clock_ref)/$tslow
let setup3 = (ceil(phase3) - phase3)*$tslow
let hold3 = (phase3 - floor(phase3))*$tslow
let edge3 = ring_ref + floor((sampled3 - ring_ref)/$tslow)*$tslow
let lead3_ps = 1e12*(edge3 - rst_fall3)
let latency3 = (first3 - edge3)/$tslow - 24
let offset3_ns = 1e9*(first3 - rst_fall3 - 24*$tslow)
meas tran rst_fall4 when v(rst)=$vhalf fall=1 td=90.900n
meas tran sampled4 when v(xpre.rstn)=$vhalf rise=1 td=90.900n
meas tran first4 when v(fb)=$vhalf rise=1 td=90.900n
meas tran data4 when v(xret.q1n)=$vhalf fall=1 td=90.900n
let phase4 = (data4 - clock_ref)/$tslow
let setup4 = (ceil(phase4) - phase4)*$tslow
let hold4 = (phase4 - floor(phase4))*$tslow
let edge4 = ring_ref + floor((sampled4 - ring_ref)/$tslow)*$tslow
let lead4_ps = 1e12*(edge4 - rst_fall4)
let latency4 = (first4 - edge4)/$tslow - 19
let offset4_ns = 1e9*(first4 - rst_fall4 - 19*$tslow)
let setup = setup1
let setup = setup2 lt setup ? setup2 : setup
let setup = setup3 lt setup ? setup3 : setup
let setup = setup4 lt setup ? setup4 : setup
let retime_margin_ps = 1e12*(setup - 7/6*($tslow - 1e-9/1.2))
let hold = hold1
let hold = hold2 lt hold ? hold2 : hold
let hold = hold3 lt hold ? hold3 : hold
let hold = hold4 lt hold ? hold4 : hold
let retime_hold_ps = 1e12*(hold - 1/6*(1e-9/0.8 - $tslow))
let realign_cycles = latency1
let realign_cycles = latency2 gt realign_cycles ? latency2 : realign_cycles
let realign_cycles = latency3 gt realign_cycles ? latency3 : realign_cycles
let realign_cycles = latency4 gt realign_cycles ? latency4 : realign_cycles
let least = latency1
let least = latency2 lt least ? latency2 : least
let least = latency3 lt least ? latency3 : least
let least = latency4 lt least ? latency4 : least
let realign_spread = realign_cycles - least
let reset_step_miscounts = (latency1 lt 0) + (latency1 ge 1) + (latency2 lt 0) + (latency2 ge 1) + (latency3 lt 0) + (latency3 ge 1) + (latency4 lt 0) + (latency4 ge 1)
let realign_early_ns = offset1_ns
let realign_early_ns = offset2_ns lt realign_early_ns ? offset2_ns : realign_early_ns
let realign_early_ns = offset3_ns lt realign_early_ns ? offset3_ns : realign_early_ns
let realign_early_ns = offset4_ns lt realign_early_ns ? offset4_ns : realign_early_ns
let latest = offset1_ns
let latest = offset2_ns gt latest ? offset2_ns : latest
let latest = offset3_ns gt latest ? offset3_ns : latest
let latest = offset4_ns gt latest ? offset4_ns : latest
let realign_error_ns = latest + 0.25
print setup1
print setup2
print setup3
print setup4
print hold1
print hold2
print hold3
print hold4
print lead1_ps
print lead2_ps
print lead3_ps
print lead4_ps
print latency1
print latency2
print latency3
print latency4
print offset1_ns
print offset2_ns
print offset3_ns
print offset4_ns
print retime_margin_ps
print retime_hold_ps
print realign_cycles
print realign_spread
print reset_step_miscounts
print realign_early_ns
print realign_error_ns
destroy all

* -----------------------------------------------------------------------------
* Stray states
* -----------------------------------------------------------------------------
* Each run starts the program counter in one state that the count at its P
* never visits, with rst low, and takes the first three whole feedback periods.
* A period is wrong when it is not N fast cycles. Recovery counts the wrong
* ones before the first right one, miscounts the wrong ones after it.
alterparam kind = 2
set recovery = 0
set stray_total = 0
set cases = 0

* N = 16, start in 000
alterparam start_a = 0
alterparam start_b = 0
alterparam start_c = 0
reset
alter @vpbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 33.8n
meas tran period_n16_000_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n16_000_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n16_000_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n16_000_1/$tfast - 16) gt 0.5
let wrong2 = abs(period_n16_000_2/$tfast - 16) gt 0.5
let wrong3 = abs(period_n16_000_3/$tfast - 16) gt 0.5
let recovery_n16_000 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n16_000 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n16_000
print miscounts_n16_000
let worst = recovery_n16_000 gt $recovery ? recovery_n16_000 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n16_000
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n16_000*miscounts_n16_000
set cases = $&done
destroy all

* N = 16, start in 010
alterparam start_a = 0
alterparam start_b = 1
alterparam start_c = 0
reset
alter @vpbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 33.8n
meas tran period_n16_010_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n16_010_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n16_010_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n16_010_1/$tfast - 16) gt 0.5
let wrong2 = abs(period_n16_010_2/$tfast - 16) gt 0.5
let wrong3 = abs(period_n16_010_3/$tfast - 16) gt 0.5
let recovery_n16_010 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n16_010 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n16_010
print miscounts_n16_010
let worst = recovery_n16_010 gt $recovery ? recovery_n16_010 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n16_010
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n16_010*miscounts_n16_010
set cases = $&done
destroy all

* N = 16, start in 101
alterparam start_a = 1
alterparam start_b = 0
alterparam start_c = 1
reset
alter @vpbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 33.8n
meas tran period_n16_101_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n16_101_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n16_101_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n16_101_1/$tfast - 16) gt 0.5
let wrong2 = abs(period_n16_101_2/$tfast - 16) gt 0.5
let wrong3 = abs(period_n16_101_3/$tfast - 16) gt 0.5
let recovery_n16_101 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n16_101 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n16_101
print miscounts_n16_101
let worst = recovery_n16_101 gt $recovery ? recovery_n16_101 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n16_101
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n16_101*miscounts_n16_101
set cases = $&done
destroy all

* N = 16, start in 111
alterparam start_a = 1
alterparam start_b = 1
alterparam start_c = 1
reset
alter @vpbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 33.8n
meas tran period_n16_111_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n16_111_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n16_111_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n16_111_1/$tfast - 16) gt 0.5
let wrong2 = abs(period_n16_111_2/$tfast - 16) gt 0.5
let wrong3 = abs(period_n16_111_3/$tfast - 16) gt 0.5
let recovery_n16_111 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n16_111 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n16_111
print miscounts_n16_111
let worst = recovery_n16_111 gt $recovery ? recovery_n16_111 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n16_111
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n16_111*miscounts_n16_111
set cases = $&done
destroy all

* N = 20, start in 010
alterparam start_a = 0
alterparam start_b = 1
alterparam start_c = 0
reset
alter @vpbit0[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vpbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 39.3n
meas tran period_n20_010_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n20_010_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n20_010_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n20_010_1/$tfast - 20) gt 0.5
let wrong2 = abs(period_n20_010_2/$tfast - 20) gt 0.5
let wrong3 = abs(period_n20_010_3/$tfast - 20) gt 0.5
let recovery_n20_010 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n20_010 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n20_010
print miscounts_n20_010
let worst = recovery_n20_010 gt $recovery ? recovery_n20_010 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n20_010
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n20_010*miscounts_n20_010
set cases = $&done
destroy all

* N = 20, start in 101
alterparam start_a = 1
alterparam start_b = 0
alterparam start_c = 1
reset
alter @vpbit0[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vpbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 39.3n
meas tran period_n20_101_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n20_101_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n20_101_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n20_101_1/$tfast - 20) gt 0.5
let wrong2 = abs(period_n20_101_2/$tfast - 20) gt 0.5
let wrong3 = abs(period_n20_101_3/$tfast - 20) gt 0.5
let recovery_n20_101 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n20_101 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n20_101
print miscounts_n20_101
let worst = recovery_n20_101 gt $recovery ? recovery_n20_101 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n20_101
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n20_101*miscounts_n20_101
set cases = $&done
destroy all

* N = 20, start in 111
alterparam start_a = 1
alterparam start_b = 1
alterparam start_c = 1
reset
alter @vpbit0[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vpbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 39.3n
meas tran period_n20_111_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n20_111_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n20_111_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n20_111_1/$tfast - 20) gt 0.5
let wrong2 = abs(period_n20_111_2/$tfast - 20) gt 0.5
let wrong3 = abs(period_n20_111_3/$tfast - 20) gt 0.5
let recovery_n20_111 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n20_111 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n20_111
print miscounts_n20_111
let worst = recovery_n20_111 gt $recovery ? recovery_n20_111 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n20_111
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n20_111*miscounts_n20_111
set cases = $&done
destroy all

* N = 24, start in 010
alterparam start_a = 0
alterparam start_b = 1
alterparam start_c = 0
reset
alter @vpbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit1[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 44.7n
meas tran period_n24_010_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n24_010_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n24_010_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n24_010_1/$tfast - 24) gt 0.5
let wrong2 = abs(period_n24_010_2/$tfast - 24) gt 0.5
let wrong3 = abs(period_n24_010_3/$tfast - 24) gt 0.5
let recovery_n24_010 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n24_010 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n24_010
print miscounts_n24_010
let worst = recovery_n24_010 gt $recovery ? recovery_n24_010 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n24_010
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n24_010*miscounts_n24_010
set cases = $&done
destroy all

* N = 24, start in 101
alterparam start_a = 1
alterparam start_b = 0
alterparam start_c = 1
reset
alter @vpbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vpbit1[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vpbit2[pwl] = [ 0 $vs 1e-6 $vs ]
alter @vsbit0[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit1[pwl] = [ 0 0 1e-6 0 ]
alter @vsbit2[pwl] = [ 0 0 1e-6 0 ]
alter @vreset[pwl] = [ 0 0 1e-6 0 ]
tran 50p 44.7n
meas tran period_n24_101_1 trig v(fb) val=$vhalf rise=1 targ v(fb) val=$vhalf rise=2
meas tran period_n24_101_2 trig v(fb) val=$vhalf rise=2 targ v(fb) val=$vhalf rise=3
meas tran period_n24_101_3 trig v(fb) val=$vhalf rise=3 targ v(fb) val=$vhalf rise=4
let wrong1 = abs(period_n24_101_1/$tfast - 24) gt 0.5
let wrong2 = abs(period_n24_101_2/$tfast - 24) gt 0.5
let wrong3 = abs(period_n24_101_3/$tfast - 24) gt 0.5
let recovery_n24_101 = wrong1 + wrong1*wrong2 + wrong1*wrong2*wrong3
let miscounts_n24_101 = (1 - wrong1)*(wrong2 + wrong3) + wrong1*(1 - wrong2)*wrong3
print recovery_n24_101
print miscounts_n24_101
let worst = recovery_n24_101 gt $recovery ? recovery_n24_101 : $recovery
set recovery = $&worst
let total = $stray_total + miscounts_n24_101
set stray_total = $&total
let done = $cases + 1 + 0*recovery_n24_101*miscounts_n24_101
set cases = $&done
destroy all

if $cases = 9
  let stray_recovery_periods = $recovery
  let stray_miscounts = $stray_total
  print stray_recovery_periods
  print stray_miscounts
else
  echo only $cases of 9 stray runs gave their periods
end
.endc

.end
