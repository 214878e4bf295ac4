* bias bench: start-up from a supply ramp, output currents, vref and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/bias.spice

* -----------------------------------------------------------------------------
* Supply ramp and controls
* -----------------------------------------------------------------------------
* 0 to vdd in 1 us through 2 ohm; pd_n lags the supply by 100 ns and fast is
* held high, as the sequencer holds it through start-up
vramp   vsrc    0       pwl(0 0 1u {vdd})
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
xlring  iringd  iringd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldac   idacd   idacd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=319 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vmcp    icpd    icp     0
vmring  iringd  iring   0
vmdac   idacd   idac    0
rp      vref    vctrl   6k
cr      vctrl   0       2.5p

.control
set num_threads=1
tran 2n 4u
meas tran iring_end find i(vmring) at=3.9u
let target = 0.95*iring_end
meas tran start_s when i(vmring)=target rise=last
let start_us = start_s*1e6
let iring_ua = iring_end*1e6
meas tran icp_end find i(vmcp) at=3.9u
meas tran idac_end find i(vmdac) at=3.9u
meas tran vref_v find v(vref) at=3.9u
meas tran isup find i(vmsup) at=3.9u
let icp_ua = icp_end*1e6
let idac_ua = idac_end*1e6
let power_mw = isup*v(vdd)[length(v(vdd))-1]*1e3
echo "start_us = $&start_us"
echo "iring_ua = $&iring_ua"
echo "icp_ua = $&icp_ua"
echo "idac_ua = $&idac_ua"
echo "vref_v = $&vref_v"
echo "power_mw = $&power_mw"
.endc
.end
