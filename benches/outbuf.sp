outbuf bench: narrowest clk_out pulse as out_en moves across a high phase
* =============================================================================
* outbuf.sp            output gate runts across one high phase
* =============================================================================
.include $ROOT/benches/kit.spice
.include $ROOT/spice/outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 1.2 GHz, the highest output frequency; the next three are set by the
* calibration run below
.param tfast      = 833.33p
.param phase_rise = 1.3n
.param high       = 417p
.param en_delay   = 80p
vsup    vdd     0       {vdd}

* -----------------------------------------------------------------------------
* Ring phase
* -----------------------------------------------------------------------------
* pulse source through 100 ohm and an inverter of the ring's output buffer
* size, with the wire and the prescaler's input (a kit inverter) that phase0
* carries in the top level
vfast   fast    0       pulse(0 {vdd} 0 40p 40p {tfast/2 - 40p} {tfast})
rsrc    fast    drive   100
xdrivep phase0  drive   vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xdriven phase0  drive   0   0   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre    phase0  0 0 vdd vdd pre_in sky130_fd_sc_hd__inv_2
cw_ph0  phase0  0       20f

* -----------------------------------------------------------------------------
* Enable from the reference domain
* -----------------------------------------------------------------------------
* out_en starts high, falls in cycle 4 and rises four cycles later at the same
* point of the phase. Each repeat comes one ninth of a high time later, so ten
* repeats take the edges from the phase's rising to its falling crossing.
ven     en_src  0       pulse({vdd} 0 {phase_rise + 3*tfast - en_delay - 30p} 60p 60p {4*tfast - 60p} {8*tfast + high/9})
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
* Calibration, then ten steps
* -----------------------------------------------------------------------------
* A pulse counts from the output's rise through 10% of the supply to its fall
* back through it. Its width is taken at 50%; a pulse that never reaches 50%
* is a runt of width zero. The output is high at the start, so its first fall
* closes no pulse.
.csparam period = {tfast}
.csparam rise_guess = {phase_rise}
.csparam delay_guess = {en_delay}
.control
set num_threads=1
let calibration = 5*period
tran 2p $&calibration 0 2p
let half = 0.5*v(vdd)[0]
meas tran rise_two when v(phase0)=half rise=2
meas tran fall_three when v(phase0)=half fall=3
meas tran en_mid when v(en)=half fall=1
let high_now = fall_three - rise_two
let delay_now = en_mid - (rise_guess + 3*period - delay_guess)
set phase_high = "$&high_now"
let stop = 4*period + 10*(8*period + high_now/9) + 3*period
set stop_time = "$&stop"
alterparam phase_rise = $&rise_two
alterparam high = $&high_now
alterparam en_delay = $&delay_now
reset

tran 2p $stop_time 0 2p
let out = v(clk_out)
let t = time
let top = out[0]
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let count = 0
let runts = 0
let narrowest = 1
let widest = 0
let pulse_on = 0
let crossed = 0
let rise_at = -1
let k = 1
let points = length(t)
while k < points
  let before = out[k - 1]
  let now = out[k]
  if before <= low
    if now > low
      let pulse_on = 1
      let crossed = 0
    end
  end
  if before < half
    if now >= half
      let rise_at = t[k - 1] + (half - before)*(t[k] - t[k - 1])/(now - before)
      let crossed = 1
    end
  end
  if before >= half
    if now < half
      if rise_at >= 0
        let width = t[k - 1] + (half - before)*(t[k] - t[k - 1])/(now - before) - rise_at
        let count = count + 1
        if width < 0.9*$phase_high
          let width_ps = width*1e12
          let at_ns = t[k]*1e9
          echo "outbuf narrow pulse ending at $&at_ns ns: $&width_ps ps"
        end
        if width < narrowest
          let narrowest = width
        end
        if width > widest
          let widest = width
        end
      end
    end
  end
  if before > low
    if now <= low
      if pulse_on > 0
        if crossed = 0
          let runts = runts + 1
          let narrowest = 0
          let at_ns = t[k]*1e9
          echo "outbuf runt ending at $&at_ns ns"
        end
      end
      let pulse_on = 0
    end
  end
  let k = k + 1
end

* Ten four-cycle enables and the four cycles before them give 44 pulses. A
* run with fewer has lost some, so it prints no min_pulse_ps.
let min_pulse_ps = narrowest*1e12
let high_time_ps = widest*1e12
let phase_high_ps = $phase_high*1e12
echo "outbuf pulses $&count, runts below half supply $&runts"
echo "phase_high_ps = $&phase_high_ps"
echo "high_time_ps = $&high_time_ps"
echo "pulses = $&count"
if count >= 44
  echo "min_pulse_ps = $&min_pulse_ps"
end
.endc
.end
