dac bench: least DNL at every range into the parked ring
* =============================================================================
* dac.sp               DAC linearity and headroom into the parked ring
* =============================================================================
.include $ROOT/benches/kit.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/ring.spice

* -----------------------------------------------------------------------------
* Supply, bias and controls
* -----------------------------------------------------------------------------
vsup    vdd     0       {vdd}
rpd     vdd     pd_n    1k
rfast   fast    0       1k
xbias   vdd 0 pd_n fast vref icp iring idac bias
xicp    icp     icp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.25 l=1 m=4 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
ccp     vref    0       2.5p

* code and range bits from DC levels through resistors. Sweep values 256
* and 257 give codes 0 and 255 again with vctrl at its upper limit.
vcode   ncode   0       0
bword   ncodeword 0     v = v(ncode) < 255.5 ? v(ncode) : 255*(v(ncode) - 256)
vrange  nrange  0       0
bc0     s0      0       v = {vdd}*(floor(v(ncodeword)/1   + 0.001) - 2*floor(v(ncodeword)/2   + 0.001))
bc1     s1      0       v = {vdd}*(floor(v(ncodeword)/2   + 0.001) - 2*floor(v(ncodeword)/4   + 0.001))
bc2     s2      0       v = {vdd}*(floor(v(ncodeword)/4   + 0.001) - 2*floor(v(ncodeword)/8   + 0.001))
bc3     s3      0       v = {vdd}*(floor(v(ncodeword)/8   + 0.001) - 2*floor(v(ncodeword)/16  + 0.001))
bc4     s4      0       v = {vdd}*(floor(v(ncodeword)/16  + 0.001) - 2*floor(v(ncodeword)/32  + 0.001))
bc5     s5      0       v = {vdd}*(floor(v(ncodeword)/32  + 0.001) - 2*floor(v(ncodeword)/64  + 0.001))
bc6     s6      0       v = {vdd}*(floor(v(ncodeword)/64  + 0.001) - 2*floor(v(ncodeword)/128 + 0.001))
bc7     s7      0       v = {vdd}*(floor(v(ncodeword)/128 + 0.001) - 2*floor(v(ncodeword)/256 + 0.001))
br0     t0      0       v = {vdd}*(floor(v(nrange)/1  + 0.001) - 2*floor(v(nrange)/2  + 0.001))
br1     t1      0       v = {vdd}*(floor(v(nrange)/2  + 0.001) - 2*floor(v(nrange)/4  + 0.001))
rc0     s0      code0   1k
rc1     s1      code1   1k
rc2     s2      code2   1k
rc3     s3      code3   1k
rc4     s4      code4   1k
rc5     s5      code5   1k
rc6     s6      code6   1k
rc7     s7      code7   1k
rr0     t0      range0  1k
rr1     t1      range1  1k

* band 8, mid bank
vband   bandhi  0       {vdd}
rb0     0       band0   1k
rb1     0       band1   1k
rb2     0       band2   1k
rb3     bandhi  band3   1k

xdut    vdd 0 code0 code1 code2 code3 code4 code5 code6 code7 range0 range1 idac iout_dac dac

* -----------------------------------------------------------------------------
* Ring as the load, parked
* -----------------------------------------------------------------------------
* vctrl sits on vref plus an offset through the pump's Rp, as the ring bench
* parks it. Only DC is solved, so the phases carry no load and the ring
* rests at its balance point. The sum node is set by its diode's current
* alone and reads as it does while the ring runs.
vmeas   iout_dac iout   0
boffset vctrl_drive vref v = v(ncode) < 255.5 ? 0 : 0.5
rpark   vctrl_drive vctrl 6k
xring   vdd 0 vctrl vref iring iout band0 band1 band2 band3 range0 range1 p0 p1 p2 ring

* -----------------------------------------------------------------------------
* Every range at the corner and at its supply and temperature ends
* -----------------------------------------------------------------------------
* Point 1 is the corner as given. At each point and range: every code parked,
* then codes 0 and 255 with vctrl at its upper limit (vref + 0.5 V), where the
* transconductor lifts the sum node most. The headroom ratio is the full scale
* there over the parked one. The new supply and temperature take only after
* reset, and in that order.
* A mismatch sample runs point 1 alone: the ring's balance point makes each
* point cost 15 to 30 s, and the ends are judged at every corner without it.
* A point at the corner's own supply and temperature reads point 1's sweep
* again.
* A code that Newton does not reach from the code before is solved again from
* cold: first a plain Newton pass (itl1, 100 iterations), then gmin stepping.
* Where most codes of a sweep fail so, that pass is skipped (noopiter): every
* code then steps gmin, and the sweep gives the same figures in 15 to 30%
* less time. In the CI run of 6b211c8 most codes failed at 1.71 V, -40 C at
* every corner (1032 of 1032), at every point of ff (1032, 1032, 768, 767)
* and in every mismatch sample (476 to 609). Elsewhere few codes fail (0 to
* 257, and 1032 at tt, 1.89 V, -40 C alone), and there the pass stays: once
* gmin has been stepped at a sweep's first code, every later code of that
* sweep fails too, so skipping it where few fail costs more than it saves.
* The option does not outlive a reset, so it is set again at every point.
.csparam mismatch_run = {MC_MM_SWITCH}
.control
set num_threads=1
set supplies = ( 0 1.71 1.71 1.89 1.89 )
set temperatures = ( 0 -40 125 -40 125 )
set cold_starts = ( 0 1 0 0 0 )
let corner_supply_now = @vsup[dc]
set corner_supply = "$&corner_supply_now"
set corner_temperature = "$temp"
set dnl_low = 1
set dnl_high = -1
set sum_high = 0
set sum_limit = 0
set headroom = 2

set skip_pass = 0
if mismatch_run > 0
  set points = ( 1 )
  set skip_pass = 1
else
  set points = ( 1 2 3 4 5 )
  if $corner_temperature = -40
    set skip_pass = 1
  end
end

foreach point $points
  set again = 0
  if $point > 1
    set label = "$supplies[$point] V, $temperatures[$point] C"
    if $supplies[$point] = $corner_supply
      if $temperatures[$point] = $corner_temperature
        set again = 1
      end
    end
  else
    set label = "corner as given"
  end

  if $again > 0
    setplot $corner_plot
  else
    if $point > 1
      alterparam vdd = $supplies[$point]
      reset
      option temp = $temperatures[$point]
    end
    if $skip_pass > 0
      option noopiter
    end
    if $cold_starts[$point] > 0
      option noopiter
    end
    dc vcode 0 257 1 vrange 0 3 1
  end
  if $point = 1
    set corner_plot = $curplot
  end
  let current = i(vmeas)
  let sum = v(iout)

  foreach range 0 1 2 3
    let base = 258*$range
    let code_current = current[base, base + 255]
    let step = (code_current[255] - code_current[0])/255
    let dnl = (code_current[1, 255] - code_current[0, 254])/step - 1
    let dnl_min = vecmin(dnl)
    let dnl_max = vecmax(dnl)
    let full_ua = (code_current[255] - code_current[0])*1e6
    let sum_full = sum[base + 255]
    let limit_ua = (current[base + 257] - current[base + 256])*1e6
    let ratio = limit_ua/full_ua
    let sum_limit_now = sum[base + 257]
    echo "dac point $label range $range: dnl $&dnl_min to $&dnl_max lsb, full scale $&full_ua ua, sum node $&sum_full v, at the vctrl limit $&sum_limit_now v and $&ratio of full scale"
    if $point = 1
      echo "full_scale_r{$range}_ua = $&full_ua"
    end
    if dnl_min < $dnl_low
      set dnl_low = "$&dnl_min"
    end
    if dnl_max > $dnl_high
      set dnl_high = "$&dnl_max"
    end
    if sum_full > $sum_high
      set sum_high = "$&sum_full"
    end
    if sum_limit_now > $sum_limit
      set sum_limit = "$&sum_limit_now"
    end
    if ratio < $headroom
      set headroom = "$&ratio"
    end
  end
end

echo "dnl_min_lsb = $dnl_low"
echo "dnl_max_lsb = $dnl_high"
echo "sum_node_max_v = $sum_high"
echo "sum_node_limit_v = $sum_limit"
echo "limit_full_scale_ratio = $headroom"
.endc
.end
