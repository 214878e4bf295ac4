detector bench: static phase of pfd, sense and pump
* =============================================================================
* detector.sp          static phase error of pfd, sense and pump
* =============================================================================
.include $ROOT/benches/kit.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/ref_gate.spice
.include $ROOT/spice/pfd.spice
.include $ROOT/spice/sense.spice
.include $ROOT/spice/cp.spice
.include $ROOT/spice/bias.spice
.param vdd=1.8

* -----------------------------------------------------------------------------
* Supply, reference and feedback clocks
* -----------------------------------------------------------------------------
vsup        vdd     0       {vdd}
vref_clk    ref_src 0       pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
vfb_clk     fb_src  0       pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
rref_src    ref_src ref_in  100
rfb_src     fb_src  fb_in   100
xref_buf    ref_in  0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_2
xfb_buf     fb_in   0 0 vdd vdd fb_buf  sky130_fd_sc_hd__clkbuf_2

cw_ref_buf  ref_buf 0 3f
cw_fb_buf   fb_buf  0 3f

* rst clears the pfd until 3 ns, park stays low, the bias runs with its filters in
vrst_ctl    rst_src 0       pwl(0 {vdd} 3n {vdd} 3.08n 0)
vpark_ctl   park_src 0      0
rrst_src    rst_src rst_in  100
rpark_src   park_src park_in 100
xrst_buf    rst_in  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_1
xpark_buf   park_in 0 0 vdd vdd park sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* Detector chain
* -----------------------------------------------------------------------------
* the top's gate, open, its twin, taps and reset latch; the pump at range 2,
* its 100 uA, since the offset is a ratio of its currents
xgate       vdd 0 ref_buf tie_high fb_buf rst ref_pfd fb_pfd pfd_rst ref_gated ref_gate
xpfd        vdd 0 ref_pfd fb_pfd pfd_rst up upb dn dnb          pfd
xsense      vdd 0 up dn early                                   sense
xcp         vdd 0 up upb dn dnb park tie_low tie_high icp vref vctrl cp
xtie        0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1

* wires as in pll_top
cw_gated    ref_gated 0 10f
cw_pfd_rst  pfd_rst 0 5f
cw_up       up      0 8f
cw_upb      upb     0 8f
cw_dn       dn      0 8f
cw_dnb      dnb     0 8f
cw_early    early   0 10f
cw_vctrl    vctrl   0 20f

* -----------------------------------------------------------------------------
* Loads: ring transconductor inputs, logic flops
* -----------------------------------------------------------------------------
xmload_ctrl 0       vctrl   0 0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload_ref  0       vref    0 0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap_clk    ref_in  0 0 vdd vdd capture_clk sky130_fd_sc_hd__inv_1
xcap_flop   capture_clk early 0 0 vdd vdd captured sky130_fd_sc_hd__dfxtp_1
xtwin_clk   fb_in   0 0 vdd vdd twin_clk sky130_fd_sc_hd__inv_1
xtwin_flop  twin_clk 0 0 0 vdd vdd twin_q sky130_fd_sc_hd__dfxtp_1
* logic flop on the gate's tap, as in the loop bench
xgated_flop ref_gated tie_low 0 0 vdd vdd gated_q sky130_fd_sc_hd__dfxtp_1

* -----------------------------------------------------------------------------
* Bias block and the other consumers of its currents
* -----------------------------------------------------------------------------
vpd_ctl     pd_src   0       {vdd}
vfast_ctl   fast_src 0       0
rpd_src     pd_src   pd_in   100
rfast_src   fast_src fast_in 100
xpd_buf     pd_in    0 0 vdd vdd pd_n sky130_fd_sc_hd__buf_1
xfast_buf   fast_in  0 0 vdd vdd fast sky130_fd_sc_hd__buf_1
xbias       vdd 0 pd_n fast vref icp iring idac                 bias
xmring_load iring    iring   vdd vdd sky130_fd_pr__pfet_01v8 w=10   l=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 m=4
xmdac_load  idac     idac    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=319

* -----------------------------------------------------------------------------
* Mismatch flag
* -----------------------------------------------------------------------------
* The kit's mismatch switch as a node voltage, so that the control section can
* leave the pump runs out of a mismatch sample, whose row is the balance alone.
vsample     sample   0       {MC_MM_SWITCH}
rsample     sample   0       1meg

* -----------------------------------------------------------------------------
* Start state: pfd held in reset, sense latch reading late
* -----------------------------------------------------------------------------
.ic v(xsense.latch_early)=0 v(xsense.latch_late)={vdd}

.control
set num_threads=1
op
let supply = v(vdd)
set vs = $&supply
let half = supply/2
set vhalf = $&half
let sample = v(sample) gt 0.5
set mismatch = $&sample
destroy all

* -----------------------------------------------------------------------------
* Balance: one REF edge at 1 ns, FB offset by the trial, early read 2.2 ns later
* -----------------------------------------------------------------------------
* The first trial, at zero offset, gives the PFD's own skew from its UP and DN
* edges, and its decision is one end of the bracket. The other end lies 4 ps
* beyond that skew, widened eightfold, to 400 ps at most, until it reads the
* other way; the bracket is then bisected to 0.25 ps.
alter @vrst_ctl[pwl] = [ 0 $vs 0.3n $vs 0.38n 0 ]
alter @vref_clk[pulse] = [ 0 $vs 1n 80p 80p 9.92n 20n ]
set phase = 0
set trial = 0
set centre = 0
set half_width = 4e-12
set low = 0
set high = 0
set widen = 0
set failed = 0
while $phase < 4
  let fbdelay = 1e-9 + $trial
  set td = $&fbdelay
  alter @vfb_clk[pulse] = [ 0 $vs $td 80p 80p 9.92n 20n ]
  tran 2p 3.3n 0 10p
  meas tran trial_level find v(early) at=3.2n
  let decided = trial_level gt $vhalf
  set decision = $&decided
  echo trial $trial early $decision
  if $phase = 0
    meas tran up_edge when v(up)=$vhalf rise=1
    meas tran dn_edge when v(dn)=$vhalf rise=1
    let zero_skew = up_edge - dn_edge
    if $decision = 1
      set high = 0
      let anchor = zero_skew lt 0 ? zero_skew : 0
      set centre = $&anchor
      let next = $centre - $half_width
      set low = $&next
      set trial = $low
      set phase = 1
    else
      set low = 0
      let anchor = zero_skew gt 0 ? zero_skew : 0
      set centre = $&anchor
      let next = $centre + $half_width
      set high = $&next
      set trial = $high
      set phase = 2
    end
  else
    if $phase = 1
      if $decision = 1
        set high = $low
        set widen = 1
      else
        set phase = 3
      end
    else
      if $phase = 2
        if $decision = 0
          set low = $high
          set widen = 1
        else
          set phase = 3
        end
      else
        if $decision = 1
          set high = $trial
        else
          set low = $trial
        end
      end
    end
    if $widen = 1
      let at_limit = $half_width ge 400e-12
      set limit = $&at_limit
      if $limit = 1
        set failed = 1
        set phase = 4
      else
        let wider = 8*$half_width
        let capped = wider gt 400e-12 ? 400e-12 : wider
        set half_width = $&capped
        if $phase = 1
          let next = $centre - $half_width
          set low = $&next
          set trial = $low
        else
          let next = $centre + $half_width
          set high = $&next
          set trial = $high
        end
      end
      set widen = 0
    end
    if $phase = 3
      let gap = $high - $low
      let wide = gap gt 0.25e-12
      set open = $&wide
      if $open = 1
        let middle = ($low + $high)/2
        set trial = $&middle
      else
        set phase = 4
      end
    end
  end
  destroy all
end

* -----------------------------------------------------------------------------
* Pump: net charge of one cycle at -1 ns, 0 and +1 ns
* -----------------------------------------------------------------------------
* The area of vctrl - vref after one charge packet is proportional to its
* charge, so ratios of areas need neither Rp nor Cr. Each run stops 25 ns after
* the packet, and the rest of the area is the exponential tail v(T) tau, with
* tau of Rp Cr taken from the decay of the two outer runs. A mismatch sample
* skips them.
if $mismatch = 0
  alter @vrst_ctl[pwl] = [ 0 $vs 3n $vs 3.08n 0 ]
  set index = 0
  foreach trial -1e-9 0 1e-9
    let fbdelay = 5e-9 + $trial
    set td = $&fbdelay
    alter @vref_clk[pulse] = [ 0 $vs 5n 80p 80p 9.92n 200n ]
    alter @vfb_clk[pulse] = [ 0 $vs $td 80p 80p 9.92n 200n ]
    tran 2p 30n 0 20p
    let above = v(vctrl) - v(vref)
    meas tran window_area integ above from=4n to=30n
    meas tran level_15 find above at=15n
    meas tran level_30 find above at=30n
    let index = $index + 1
    set index = $&index
    set window$index = $&window_area
    set end$index = $&level_30
    let decay = 15e-9/ln(level_15/level_30)
    set decay$index = $&decay
    if $index = 2
      meas tran reset_width trig v(up) val=$vhalf rise=1 targ v(up) val=$vhalf fall=1
      set pulse = $&reset_width
    end
    destroy all
  end
  let tau = ($decay1 + $decay3)/2
  let area1 = $window1 + $end1*tau
  let area2 = $window2 + $end2*tau
  let area3 = $window3 + $end3*tau
end

* -----------------------------------------------------------------------------
* Results
* -----------------------------------------------------------------------------
if $failed = 1
  echo a bracket of +-400 ps about the PFD skew does not hold the balance point
else
  let balance = ($low + $high)/2
  let static_phase_ps = abs(balance)*1e12
  let balance_ps = balance*1e12
  print balance_ps
  print static_phase_ps
  if $mismatch = 0
    let area_up = area3 - area2
    let area_dn = area2 - area1
    let pump_mismatch_pct = 200*(area_up - area_dn)/(area_up + area_dn)
    if area2 > 0
      let pump_zero_ps = -1000*area2/area_dn
    else
      let pump_zero_ps = -1000*area2/area_up
    end
    let reset_pulse_ps = $pulse*1e12
    print pump_zero_ps
    print pump_mismatch_pct
    print reset_pulse_ps
  end
end
.endc
.end
