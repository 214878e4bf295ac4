outbuf fast bench: narrowest clk_out pulse as out_en meets the sampling edge at the fastest band
* =============================================================================
* outbuf_fast.sp       output gate runts at the enable's sampling point
* =============================================================================
.include $ROOT/benches/kit.spice
.include $ROOT/spice/outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 1.81 GHz, the ring's fastest band at any process, supply and temperature
* (tt, 1.89 V, -40 C); at ss the ring reaches only 1.52 GHz, so there the
* bench runs faster than the ring can
.param tfast = 552.5p
vsup    vdd     0       {vdd}

* -----------------------------------------------------------------------------
* Ring phase
* -----------------------------------------------------------------------------
vfast   fast    0       pulse(0 {vdd} 0 40p 40p {tfast/2 - 40p} {tfast})
rsrc    fast    drive   100
xdrivep phase0  drive   vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xdriven phase0  drive   0   0   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre    phase0  0 0 vdd vdd pre_in sky130_fd_sc_hd__inv_2
cw_ph0  phase0  0       20f

* -----------------------------------------------------------------------------
* Enable from the reference domain
* -----------------------------------------------------------------------------
* one edge in the fourth cycle; the control section moves it
ven     en_src  0       pulse({vdd} 0 {3*tfast} 60p 60p 1u 2u)
ren     en_src  en_in   100
xenbuf  en_in   0 0 vdd vdd en sky130_fd_sc_hd__buf_2
cw_en   en      0       10f

* -----------------------------------------------------------------------------
* Gate and its load
* -----------------------------------------------------------------------------
xdut    vdd 0 phase0 en clk_out outbuf
xtree   clk_out 0 0 vdd vdd tree sky130_fd_sc_hd__clkbuf_16
cw_out  clk_out 0       50f

* -----------------------------------------------------------------------------
* Calibration, then a search on each edge of out_en
* -----------------------------------------------------------------------------
* The search halves the interval of out_en times between one that the
* synchroniser takes at a falling edge of the phase and one that it takes a
* cycle later, judged by sync when the gate flop samples it, until the
* interval is below 10 as. Each trial is a short run, and every clk_out
* pulse in it counts: its width is taken at 50% of the supply, and a pulse
* that crosses 10% and never 50% is a runt of width zero. The vector pv holds
* the edge time because alter's bracket form keeps only six digits.
.csparam period = {tfast}
.control
set num_threads=1
let stop = 7.5*period
save v(clk_out) v(phase0) v(en) v(vdd) v(xdut.clock) v(xdut.sync)
tran 1p $&stop 0 1p
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.1*supply
let early = 2.5*period
meas tran phase_fall when v(phase0)=half fall=1 td=$&early
let next_fall = phase_fall + 0.5*period
meas tran sample_at when v(xdut.clock)=half fall=1 td=$&next_fall
meas tran en_at when v(en)=half fall=1
let delay = en_at - 3*period - 30p
let start = 1.5*period
meas tran out_fall when v(clk_out)=half fall=1 td=$&start
let window = out_fall + 0.25*period
meas tran high_first trig v(clk_out) val=half rise=1 td=$&window targ v(clk_out) val=half fall=1 td=$&window
let direction = -1
let searched = 0
let opposite = 0
let trials = 0
let narrowest = 1
let coarsest = 0
compose pv values 0 0 1n 60p 60p 1u 2u
while searched < 2
  let pv[0] = supply*(1 - direction)/2
  let pv[1] = supply*(1 + direction)/2
  let lo = phase_fall - 0.4*period - delay
  let hi = phase_fall + 0.45*period - delay
  let step = 0
  let taken_lo = 0
  let taken_hi = 1
  while step < 40
    let edge = (lo + hi)/2
    if step = 0
      let edge = lo
    end
    if step = 1
      let edge = hi
    end
    let pv[2] = edge - 30p
    alter @ven[pulse] = pv
    tran 1p $&stop 0 1p
    set trial = $curplot
    let half = tran1.half
    meas tran sync_at find v(xdut.sync) at=$&tran1.sample_at
    let out = v(clk_out)
    let points = length(out)
    let inside = time gt tran1.window
    let above_half = out gt half
    let above_low = out gt tran1.low
    let window_mask = inside[1,points - 1]
    let now_half = above_half[1,points - 1]
    let was_half = above_half[0,points - 2]
    let now_low = above_low[1,points - 1]
    let was_low = above_low[0,points - 2]
    let rises = mean((now_half gt was_half)*window_mask)*(points - 1)
    let falls = mean((was_half gt now_half)*window_mask)*(points - 1)
    let starts = mean((now_low gt was_low)*window_mask)*(points - 1)
    let least = 1
    let k = 1
    while k <= falls
      meas tran width trig v(clk_out) val=$&half rise=$&k td=$&tran1.window targ v(clk_out) val=$&half fall=$&k td=$&tran1.window
      if width < least
        let least = width
      end
      let k = k + 1
    end
    if starts > rises
      let least = 0
    end
    setplot tran1
    let sync_at = {$trial}.sync_at
    let least = {$trial}.least
    let rises = {$trial}.rises
    destroy $trial
    let taken = (sync_at - half)*direction gt 0
    let trials = trials + 1
    if least < narrowest
      let narrowest = least
    end
    let least_ps = least*1e12
    let edge_ps = (edge + delay - phase_fall)*1e12
    echo "outbuf_fast edge $&direction at $&edge_ps ps from the phase fall: sync $&sync_at, $&rises pulses, narrowest $&least_ps ps"
    if step = 0
      let taken_lo = taken
    end
    if step = 1
      let taken_hi = taken
    end
    if step > 1
      if taken
        let lo = edge
      else
        let hi = edge
      end
    end
    let step = step + 1
    if step > 2
      if hi - lo < 10e-18
        let step = 40
      end
    end
  end
  if taken_lo > taken_hi
    let opposite = opposite + 1
  end
  if hi - lo > coarsest
    let coarsest = hi - lo
  end
  let direction = -direction
  let searched = searched + 1
end

* Both searches must start from a taken and a late edge and close to 10 as,
* or the run prints no fast_min_pulse_pct.
let period_ps = period*1e12
let high_ps = high_first*1e12
let min_pulse_ps = narrowest*1e12
let min_pulse_pct = 100*narrowest/high_first
let coarsest_as = coarsest*1e18
let delay_ps = delay*1e12
echo "fast_period_ps = $&period_ps"
echo "fast_high_ps = $&high_ps"
echo "fast_trials = $&trials"
echo "fast_interval_as = $&coarsest_as"
echo "fast_en_delay_ps = $&delay_ps"
if opposite = 2
  if coarsest < 10e-18
    echo "fast_min_pulse_ps = $&min_pulse_ps"
    echo "fast_min_pulse_pct = $&min_pulse_pct"
  end
end
.endc
.end
