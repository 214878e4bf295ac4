bias bench: start-up from a supply ramp against the operating point
* =============================================================================
* bias.sp              bias start-up against the operating point
* =============================================================================
.include $ROOT/benches/kit.spice
.include $ROOT/spice/bias.spice

* -----------------------------------------------------------------------------
* Supply ramp and controls
* -----------------------------------------------------------------------------
* 0 to vdd in 1 us through 2 ohm; pd_n lags the supply by 100 ns and fast is
* held high, as the sequencer holds it through start-up. The ramp's dc value
* gives the operating point that start-up is judged against.
vramp   vsrc    0       dc {vdd} pwl(0 0 1u {vdd})
rsrc    vsrc    vdd     2
vmsup   vdd     vddb    0
rpd     vdd     pd_n    10k
cpd     pd_n    0       10p
rfast   vdd     fast    1k
cfast   fast    0       50f

xdut    vddb 0 pd_n fast vref icp iring idac bias

* -----------------------------------------------------------------------------
* Consumers: diode-connected PMOS on each current pin, pump-side load on vref
* -----------------------------------------------------------------------------
xlcp    icpd    icpd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlring  iringd  iringd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldac   idacd   idacd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=638 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vmcp    icpd    icp     0
vmring  iringd  iring   0
vmdac   idacd   idac    0
rp      vref    vctrl   6k
cr      vctrl   0       2.5p

* -----------------------------------------------------------------------------
* Start-up at the corner and at its supply and temperature ends
* -----------------------------------------------------------------------------
* Point 1 is the corner as given. Each point's operating point (.op at full
* supply) sets the target: a ramp that ends below 90% of it never started and
* gives no start_us, otherwise start-up is the last rise through 95% of it.
* An operating point under 1 uA is the core's off state, and counts as a
* start failure rather than a target.
* The new supply and temperature take only after reset, and in that order.
.control
set num_threads=1
set supplies = ( 0 1.71 1.71 1.89 1.89 )
set temperatures = ( 0 -40 125 -40 125 )
set slowest = 0
set unstarted = 0

foreach point 1 2 3 4 5
  if $point > 1
    alterparam vdd = $supplies[$point]
    reset
    option temp = $temperatures[$point]
    set label = "$supplies[$point] V, $temperatures[$point] C"
  else
    set label = "corner as given"
  end

  op
  let iop = i(vmring)
  set iop_now = "$&iop"

  tran 2n 4u
  meas tran iring_end find i(vmring) at=3.9u
  let ratio = iring_end/$iop_now
  if $iop_now < 1e-6
    let ratio = 0
  end
  let iop_ua = $iop_now*1e6
  let end_ua = iring_end*1e6
  if ratio < 0.9
    let count = $unstarted + 1
    set unstarted = "$&count"
    echo "bias point $label: operating point $&iop_ua uA, ends at $&end_ua uA, not started"
  else
    let target = 0.95*$iop_now
    meas tran start_s when i(vmring)=target rise=last
    let start_now = start_s*1e6
    echo "bias point $label: operating point $&iop_ua uA, ends at $&end_ua uA, start $&start_now us"
    if start_now > $slowest
      set slowest = "$&start_now"
    end
  end

  if $point = 1
    meas tran icp_end find i(vmcp) at=3.9u
    meas tran idac_end find i(vmdac) at=3.9u
    meas tran vref_v find v(vref) at=3.9u
    meas tran isup find i(vmsup) at=3.9u
    let iring_ua = iring_end*1e6
    let icp_ua = icp_end*1e6
    let idac_ua = idac_end*1e6
    let power_mw = isup*v(vdd)[length(v(vdd))-1]*1e3
    echo "iring_ua = $&iring_ua"
    echo "icp_ua = $&icp_ua"
    echo "idac_ua = $&idac_ua"
    echo "vref_v = $&vref_v"
    echo "power_mw = $&power_mw"
  end
end

echo "unstarted_runs = $unstarted"
if $unstarted = 0
  echo "start_us = $slowest"
end
.endc
.end
