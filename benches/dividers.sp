* dividers bench: feedback and monitor dividers from three clock phases

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/prescaler.spice
.include $ROOT/spice/counters.spice
.include $ROOT/spice/retime.spice
.include $ROOT/spice/div32.spice
.include $ROOT/spice/outbuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tfast=454.55p tslow=1000.00p
vsup vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Clock phases
* -----------------------------------------------------------------------------
* p1 follows p0 by two thirds of a period and p2 by one third, as in the ring.
* Each phase is the fastest band for a set number of cycles, then the lock
* frequency, from two pulse sources in series through 100 ohm and a kit inverter.
vfast0  fast0  0 pulse(0 {vdd} 0.0p 40p 40p {tfast/2-40p} {tfast} 215)
vslow0  src0   fast0 pulse(0 {vdd} 99800.0p 40p 40p {tslow/2-40p} {tslow})
rsrc0   src0   drive0 100
xdrive0 drive0 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_2
vfast1  fast1  0 pulse(0 {vdd} 303.0p 40p 40p {tfast/2-40p} {tfast} 215)
vslow1  src1   fast1 pulse(0 {vdd} 100466.7p 40p 40p {tslow/2-40p} {tslow})
rsrc1   src1   drive1 100
xdrive1 drive1 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
vfast2  fast2  0 pulse(0 {vdd} 151.5p 40p 40p {tfast/2-40p} {tfast} 215)
vslow2  src2   fast2 pulse(0 {vdd} 100133.3p 40p 40p {tslow/2-40p} {tslow})
rsrc2   src2   drive2 100
xdrive2 drive2 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
* p0 and p1 again, through their own source resistors and drivers, for the
* second feedback divider, so that each divider sees the ring's own drive and load.
rsrc0_b src0   drive0_b 100
xdrive0_b drive0_b 0 0 vdd vdd p0_b sky130_fd_sc_hd__inv_2
rsrc1_b src1   drive1_b 100
xdrive1_b drive1_b 0 0 vdd vdd p1_b sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Ratio, resets and enable
* -----------------------------------------------------------------------------
* N steps from 16 to 24, one feedback period each, then stays at 20. A period
* starts in the counter state that raises fbraw, so each step lands there,
* 3.5 fast cycles ahead of the feedback edge that closes the period before.
vpbit0  pbit0v 0 pwl(0 0 42.545n 0 42.595n {vdd} 81.636n {vdd} 81.686n 0 97.773n 0 97.823n {vdd})
rpbit0  pbit0v pbit0 100
vpbit1  pbit1v 0 pwl(0 0 81.636n 0 81.686n {vdd} 97.773n {vdd} 97.823n 0)
rpbit1  pbit1v pbit1 100
vpbit2  pbit2v 0 pwl(0 {vdd})
rpbit2  pbit2v pbit2 100
vsbit0  sbit0v 0 pwl(0 0 18.000n 0 18.050n {vdd} 25.727n {vdd} 25.777n 0 33.909n 0 33.959n {vdd} 42.545n {vdd} 42.595n 0 51.636n 0 51.686n {vdd} 61.182n {vdd} 61.232n 0 71.182n 0 71.232n {vdd} 81.636n {vdd} 81.686n 0)
rsbit0  sbit0v sbit0 100
vsbit1  sbit1v 0 pwl(0 0 25.727n 0 25.777n {vdd} 42.545n {vdd} 42.595n 0 61.182n 0 61.232n {vdd} 81.636n {vdd} 81.686n 0)
rsbit1  sbit1v sbit1 100
vsbit2  sbit2v 0 pwl(0 0)
rsbit2  sbit2v sbit2 100
* The same steps two fast cycles earlier for the second feedback divider, so
* that each lands in the x = 0 half of the counter state that raises fbraw,
* where the prescaler's core still has time to take the new mod. The steps
* above land in the x = 1 half, 11 to 42 ps after x rises at ss; that case
* (N changed without a realignment) is kept and printed as late_step_miscounts.
vpbit0_b pbit0v_b 0 pwl(0 0 41.636n 0 41.686n {vdd} 80.727n {vdd} 80.777n 0 97.773n 0 97.823n {vdd})
rpbit0_b pbit0v_b pbit0_b 100
vpbit1_b pbit1v_b 0 pwl(0 0 80.727n 0 80.777n {vdd} 97.773n {vdd} 97.823n 0)
rpbit1_b pbit1v_b pbit1_b 100
vpbit2_b pbit2v_b 0 pwl(0 {vdd})
rpbit2_b pbit2v_b pbit2_b 100
vsbit0_b sbit0v_b 0 pwl(0 0 17.091n 0 17.141n {vdd} 24.818n {vdd} 24.868n 0 33.000n 0 33.050n {vdd} 41.636n {vdd} 41.686n 0 50.727n 0 50.777n {vdd} 60.273n {vdd} 60.323n 0 70.273n 0 70.323n {vdd} 80.727n {vdd} 80.777n 0)
rsbit0_b sbit0v_b sbit0_b 100
vsbit1_b sbit1v_b 0 pwl(0 0 24.818n 0 24.868n {vdd} 41.636n {vdd} 41.686n 0 60.273n 0 60.323n {vdd} 80.727n {vdd} 80.777n 0)
rsbit1_b sbit1v_b sbit1_b 100
vsbit2_b sbit2v_b 0 pwl(0 0)
rsbit2_b sbit2v_b sbit2_b 100
* rst is released four times at the lock frequency, each a quarter ring period
* later in phase than the one before.
vreset   resetv 0 pwl(0 {vdd} 4.000n {vdd} 4.050n 0 97.773n 0 97.823n {vdd} 107.425n {vdd} 107.475n 0 138.425n 0 138.475n {vdd} 147.675n {vdd} 147.725n 0 178.675n 0 178.725n {vdd} 187.925n {vdd} 187.975n 0 218.925n 0 218.975n {vdd} 228.175n {vdd} 228.225n 0)
rreset   resetv reseti 100
xreset   reseti 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
vmonitor monitorv 0 pwl(0 {vdd} 4.000n {vdd} 4.050n 0 97.773n 0 97.823n {vdd})
rmonitor monitorv monitori 100
xmonrst  monitori 0 0 vdd vdd mon_rst sky130_fd_sc_hd__buf_2
ven      env 0 {vdd}
renable  env en 100

* -----------------------------------------------------------------------------
* Dividers
* -----------------------------------------------------------------------------
* rst goes to the prescaler and the counters alike, as in the top level.
xpre     vdd 0 p0 rst mod pre prescaler
xcount   vdd 0 pre pbit0 pbit1 pbit2 sbit0 sbit1 sbit2 rst mod fbraw counters
xret     vdd 0 pre p1 fbraw fb retime
xpre_b   vdd 0 p0_b rst mod_b pre_b prescaler
xcount_b vdd 0 pre_b pbit0_b pbit1_b pbit2_b sbit0_b sbit1_b sbit2_b rst mod_b fbraw_b counters
xret_b   vdd 0 pre_b p1_b fbraw_b fb_b retime
xout_b   vdd 0 p0_b en clk_out_b outbuf
xdiv     vdd 0 p2 mon_rst mon div32
xout     vdd 0 p0 en clk_out outbuf

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
xpfd     fb 0 0 vdd vdd pfd_in sky130_fd_sc_hd__inv_2
xsearch  fb search_d 0 0 vdd vdd search_q sky130_fd_sc_hd__dfxtp_1
xsearchi search_q 0 0 vdd vdd search_d sky130_fd_sc_hd__inv_2
xpfd_b   fb_b 0 0 vdd vdd pfd_in_b sky130_fd_sc_hd__inv_2
xsearch_b fb_b search_d_b 0 0 vdd vdd search_q_b sky130_fd_sc_hd__dfxtp_1
xsearchi_b search_q_b 0 0 vdd vdd search_d_b sky130_fd_sc_hd__inv_2
xmon     mon monitor_d 0 0 vdd vdd monitor_q sky130_fd_sc_hd__dfxtp_1
xmoni    monitor_q 0 0 vdd vdd monitor_d sky130_fd_sc_hd__inv_2
xtree    clk_out 0 0 vdd vdd tree sky130_fd_sc_hd__clkbuf_16
xtree_b  clk_out_b 0 0 vdd vdd tree_b sky130_fd_sc_hd__clkbuf_16
cw_p0    p0 0 8f
cw_p1    p1 0 5f
cw_p2    p2 0 5f
cw_pre   pre 0 5f
cw_mod   mod 0 3f
cw_fbraw fbraw 0 3f
cw_fb    fb 0 10f
cw_p0_b  p0_b 0 8f
cw_p1_b  p1_b 0 5f
cw_out_b clk_out_b 0 50f
cw_pre_b pre_b 0 5f
cw_mod_b mod_b 0 3f
cw_fbraw_b fbraw_b 0 3f
cw_fb_b  fb_b 0 10f
cw_mon   mon 0 10f
cw_out   clk_out 0 50f

* -----------------------------------------------------------------------------
* Feedback periods at the fastest band
* -----------------------------------------------------------------------------
* second divider, N steps in the x = 0 half: the row's figure
.meas tran period16 trig v(fb_b) val='vdd/2' rise=1 td=4.000n targ v(fb_b) val='vdd/2' rise=2 td=4.000n
.meas tran period17 trig v(fb_b) val='vdd/2' rise=2 td=4.000n targ v(fb_b) val='vdd/2' rise=3 td=4.000n
.meas tran period18 trig v(fb_b) val='vdd/2' rise=3 td=4.000n targ v(fb_b) val='vdd/2' rise=4 td=4.000n
.meas tran period19 trig v(fb_b) val='vdd/2' rise=4 td=4.000n targ v(fb_b) val='vdd/2' rise=5 td=4.000n
.meas tran period20 trig v(fb_b) val='vdd/2' rise=5 td=4.000n targ v(fb_b) val='vdd/2' rise=6 td=4.000n
.meas tran period21 trig v(fb_b) val='vdd/2' rise=6 td=4.000n targ v(fb_b) val='vdd/2' rise=7 td=4.000n
.meas tran period22 trig v(fb_b) val='vdd/2' rise=7 td=4.000n targ v(fb_b) val='vdd/2' rise=8 td=4.000n
.meas tran period23 trig v(fb_b) val='vdd/2' rise=8 td=4.000n targ v(fb_b) val='vdd/2' rise=9 td=4.000n
.meas tran period24 trig v(fb_b) val='vdd/2' rise=9 td=4.000n targ v(fb_b) val='vdd/2' rise=10 td=4.000n
.meas tran miscounts param='(abs(period16/tfast - 16) > 0.5 ? 1 : 0) + (abs(period17/tfast - 17) > 0.5 ? 1 : 0) + (abs(period18/tfast - 18) > 0.5 ? 1 : 0) + (abs(period19/tfast - 19) > 0.5 ? 1 : 0) + (abs(period20/tfast - 20) > 0.5 ? 1 : 0) + (abs(period21/tfast - 21) > 0.5 ? 1 : 0) + (abs(period22/tfast - 22) > 0.5 ? 1 : 0) + (abs(period23/tfast - 23) > 0.5 ? 1 : 0) + (abs(period24/tfast - 24) > 0.5 ? 1 : 0)'
* first divider, N steps in the x = 1 half: printed for the record
.meas tran late_period16 trig v(fb) val='vdd/2' rise=1 td=4.000n targ v(fb) val='vdd/2' rise=2 td=4.000n
.meas tran late_period17 trig v(fb) val='vdd/2' rise=2 td=4.000n targ v(fb) val='vdd/2' rise=3 td=4.000n
.meas tran late_period18 trig v(fb) val='vdd/2' rise=3 td=4.000n targ v(fb) val='vdd/2' rise=4 td=4.000n
.meas tran late_period19 trig v(fb) val='vdd/2' rise=4 td=4.000n targ v(fb) val='vdd/2' rise=5 td=4.000n
.meas tran late_period20 trig v(fb) val='vdd/2' rise=5 td=4.000n targ v(fb) val='vdd/2' rise=6 td=4.000n
.meas tran late_period21 trig v(fb) val='vdd/2' rise=6 td=4.000n targ v(fb) val='vdd/2' rise=7 td=4.000n
.meas tran late_period22 trig v(fb) val='vdd/2' rise=7 td=4.000n targ v(fb) val='vdd/2' rise=8 td=4.000n
.meas tran late_period23 trig v(fb) val='vdd/2' rise=8 td=4.000n targ v(fb) val='vdd/2' rise=9 td=4.000n
.meas tran late_period24 trig v(fb) val='vdd/2' rise=9 td=4.000n targ v(fb) val='vdd/2' rise=10 td=4.000n
.meas tran late_step_miscounts param='(abs(late_period16/tfast - 16) > 0.5 ? 1 : 0) + (abs(late_period17/tfast - 17) > 0.5 ? 1 : 0) + (abs(late_period18/tfast - 18) > 0.5 ? 1 : 0) + (abs(late_period19/tfast - 19) > 0.5 ? 1 : 0) + (abs(late_period20/tfast - 20) > 0.5 ? 1 : 0) + (abs(late_period21/tfast - 21) > 0.5 ? 1 : 0) + (abs(late_period22/tfast - 22) > 0.5 ? 1 : 0) + (abs(late_period23/tfast - 23) > 0.5 ? 1 : 0) + (abs(late_period24/tfast - 24) > 0.5 ? 1 : 0)'
* first feedback edge after the release at the fastest band, in ring cycles
.meas tran release_fast when v(rst)='vdd/2' fall=1 td=3.800n
.meas tran first_fast when v(fb)='vdd/2' rise=1 td=3.800n
.meas tran realign_fast_cycles param='(first_fast - release_fast)/tfast'

* -----------------------------------------------------------------------------
* Monitor divider at the fastest band
* -----------------------------------------------------------------------------
.meas tran mon1 trig v(mon) val='vdd/2' rise=2 td=4.000n targ v(mon) val='vdd/2' rise=3 td=4.000n
.meas tran mon2 trig v(mon) val='vdd/2' rise=3 td=4.000n targ v(mon) val='vdd/2' rise=4 td=4.000n
.meas tran mon3 trig v(mon) val='vdd/2' rise=4 td=4.000n targ v(mon) val='vdd/2' rise=5 td=4.000n
.meas tran mon4 trig v(mon) val='vdd/2' rise=5 td=4.000n targ v(mon) val='vdd/2' rise=6 td=4.000n
.meas tran div32_low param='floor(min(min(mon1, mon2), min(mon3, mon4))/tfast + 0.5)'
.meas tran div32_high param='floor(max(max(mon1, mon2), max(mon3, mon4))/tfast + 0.5)'
.meas tran div32_ratio param='div32_high > div32_low ? 0 : div32_low'
.meas tran div32_error_ps param='1e12*max(max(abs(mon1 - 32*tfast), abs(mon2 - 32*tfast)), max(abs(mon3 - 32*tfast), abs(mon4 - 32*tfast)))'

* -----------------------------------------------------------------------------
* Retiming and realignment at the lock frequency
* -----------------------------------------------------------------------------
* The ring flop takes the falling edge of p1. Data comes a fixed delay after p0,
* so the margins at other lock periods follow from this run: the setup side
* shrinks by 7/6 of the period change (N = 24) and the hold side by 1/6 (N = 16).
* Latency counts from the first rising p0 edge after rst falls, found from one
* measured p0 edge since the source is periodic.
.meas tran clock_ref when v(p1)='vdd/2' fall=1 td=103.800n
.meas tran ring_ref when v(p0)='vdd/2' rise=1 td=103.800n
.meas tran data1 when v(xret.q1n)='vdd/2' fall=1 td=107.425n
.meas tran phase1 param='(data1 - clock_ref)/tslow'
.meas tran setup1 param='(ceil(phase1) - phase1)*tslow'
.meas tran hold1 param='(phase1 - floor(phase1))*tslow'
.meas tran realign1 trig v(rst) val='vdd/2' fall=1 td=107.225n targ v(fb) val='vdd/2' rise=1 td=107.225n
.meas tran rst_fall1 when v(rst)='vdd/2' fall=1 td=107.225n
.meas tran latency1 param='(rst_fall1 + realign1 - ring_ref)/tslow - ceil((rst_fall1 - ring_ref)/tslow)'
.meas tran data2 when v(xret.q1n)='vdd/2' fall=1 td=147.675n
.meas tran phase2 param='(data2 - clock_ref)/tslow'
.meas tran setup2 param='(ceil(phase2) - phase2)*tslow'
.meas tran hold2 param='(phase2 - floor(phase2))*tslow'
.meas tran realign2 trig v(rst) val='vdd/2' fall=1 td=147.475n targ v(fb) val='vdd/2' rise=1 td=147.475n
.meas tran rst_fall2 when v(rst)='vdd/2' fall=1 td=147.475n
.meas tran latency2 param='(rst_fall2 + realign2 - ring_ref)/tslow - ceil((rst_fall2 - ring_ref)/tslow)'
.meas tran data3 when v(xret.q1n)='vdd/2' fall=1 td=187.925n
.meas tran phase3 param='(data3 - clock_ref)/tslow'
.meas tran setup3 param='(ceil(phase3) - phase3)*tslow'
.meas tran hold3 param='(phase3 - floor(phase3))*tslow'
.meas tran realign3 trig v(rst) val='vdd/2' fall=1 td=187.725n targ v(fb) val='vdd/2' rise=1 td=187.725n
.meas tran rst_fall3 when v(rst)='vdd/2' fall=1 td=187.725n
.meas tran latency3 param='(rst_fall3 + realign3 - ring_ref)/tslow - ceil((rst_fall3 - ring_ref)/tslow)'
.meas tran data4 when v(xret.q1n)='vdd/2' fall=1 td=228.175n
.meas tran phase4 param='(data4 - clock_ref)/tslow'
.meas tran setup4 param='(ceil(phase4) - phase4)*tslow'
.meas tran hold4 param='(phase4 - floor(phase4))*tslow'
.meas tran realign4 trig v(rst) val='vdd/2' fall=1 td=227.975n targ v(fb) val='vdd/2' rise=1 td=227.975n
.meas tran rst_fall4 when v(rst)='vdd/2' fall=1 td=227.975n
.meas tran latency4 param='(rst_fall4 + realign4 - ring_ref)/tslow - ceil((rst_fall4 - ring_ref)/tslow)'
.meas tran retime_margin_ps param='1e12*(min(min(setup1, setup2), min(setup3, setup4)) - 7/6*(tslow - 1e-9/1.2))'
.meas tran retime_hold_ps param='1e12*(min(min(hold1, hold2), min(hold3, hold4)) - 1/6*(1e-9/0.8 - tslow))'
.meas tran realign_cycles param='max(max(latency1, latency2), max(latency3, latency4))'
.meas tran realign_spread param='realign_cycles - min(min(latency1, latency2), min(latency3, latency4))'
.meas tran realign_ns param='1e9*max(max(realign1, realign2), max(realign3, realign4))'
.meas tran realign_rst_spread param='(max(max(realign1, realign2), max(realign3, realign4)) - min(min(realign1, realign2), min(realign3, realign4)))/tslow'

.tran 50p 262.175n

.control
set num_threads=1
.endc

.end
