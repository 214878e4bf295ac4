* dac bench: full scale at each range and least DNL over all codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include $ROOT/spice/bias.spice
.include $ROOT/spice/dac.spice

* -----------------------------------------------------------------------------
* Supply, bias and controls
* -----------------------------------------------------------------------------
vsup    vdd     0       {vdd}
rpd     vdd     pd_n    1k
rfast   fast    0       1k
xbias   vdd 0 pd_n fast vref icp iring idac bias
xcp     icp     icp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
ccp     vref    0       2.5p

* code and range bits from DC levels through resistors
vcode   ncode   0       0
vrange  nrange  0       0
bc0     s0      0       v = {vdd}*(floor(v(ncode)/1   + 0.001) - 2*floor(v(ncode)/2   + 0.001))
bc1     s1      0       v = {vdd}*(floor(v(ncode)/2   + 0.001) - 2*floor(v(ncode)/4   + 0.001))
bc2     s2      0       v = {vdd}*(floor(v(ncode)/4   + 0.001) - 2*floor(v(ncode)/8   + 0.001))
bc3     s3      0       v = {vdd}*(floor(v(ncode)/8   + 0.001) - 2*floor(v(ncode)/16  + 0.001))
bc4     s4      0       v = {vdd}*(floor(v(ncode)/16  + 0.001) - 2*floor(v(ncode)/32  + 0.001))
bc5     s5      0       v = {vdd}*(floor(v(ncode)/32  + 0.001) - 2*floor(v(ncode)/64  + 0.001))
bc6     s6      0       v = {vdd}*(floor(v(ncode)/64  + 0.001) - 2*floor(v(ncode)/128 + 0.001))
bc7     s7      0       v = {vdd}*(floor(v(ncode)/128 + 0.001) - 2*floor(v(ncode)/256 + 0.001))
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

xdut    vdd 0 code0 code1 code2 code3 code4 code5 code6 code7 range0 range1 idac iout dac

* -----------------------------------------------------------------------------
* Ring sum node stand-in
* -----------------------------------------------------------------------------
* base current mirrored x5 from iring, summed with the DAC into a diode
xring   iring   iring   vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58
xbase   sum     iring   vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeas   iout    sum     0
xsum    sum     sum     0    0    sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_sum  sum     0       20f

.control
set num_threads=1

* full scale at each range
dc vrange 0 3 1
let zero = i(vmeas)
alter vcode dc = 255
dc vrange 0 3 1
let full = (i(vmeas) - dc1.zero)*1e6
let fs0 = full[0]
let fs1 = full[1]
let fs2 = full[2]
let fs3 = full[3]
echo "full_scale_r0_ua = $&fs0"
echo "full_scale_r1_ua = $&fs1"
echo "full_scale_r2_ua = $&fs2"
echo "full_scale_r3_ua = $&fs3"

* every code at range 0
alter vrange dc = 0
dc vcode 0 255 1
let current = i(vmeas)
let step = (current[255] - current[0])/255
let dnl = (current[1,255] - current[0,254])/step - 1
let dnl_min = vecmin(dnl)
let dnl_max = vecmax(dnl)
let lsb_na = step*1e9
let sum_low = v(sum)[0]
let sum_high = v(sum)[255]
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max"
echo "dnl_min_lsb = $&dnl_min"
echo "sum_node_v = $&sum_low $&sum_high"
.endc
.end
