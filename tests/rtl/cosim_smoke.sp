* =============================================================================
* cosim_smoke.sp       loop_core in Icarus through d_cosim, kit cells
* =============================================================================

.include $ROOT/benches/kit.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply = 1.8

vdd vdd 0 {supply}
vss vss 0 0

* -----------------------------------------------------------------------------
* Clock, reset and sign
* -----------------------------------------------------------------------------
vclock clock_source 0 pulse(0 {supply} 10n 50p 50p 9.95n 20n)
rclock clock_source clock_pin 100
xclock clock_pin vss vss vdd vdd clock_buffered sky130_fd_sc_hd__clkbuf_2
cw_clock_pin     clock_pin     0 2f
cw_clock_buffered clock_buffered 0 3f

vreset reset_source 0 pwl(0 0 15n 0 15.05n {supply})
rreset reset_source reset_pin 100
xreset reset_pin vss vss vdd vdd reset_buffered sky130_fd_sc_hd__buf_2
cw_reset_pin      reset_pin      0 2f
cw_reset_buffered reset_buffered 0 3f

* early high for 20 cycles, its edges 5 ns after a rising clock edge
vearly early_source 0 pulse(0 {supply} 5n 50p 50p 410n 2u)
rearly early_source early_pin 100
xearly early_pin vss vss vdd vdd early_buffered sky130_fd_sc_hd__buf_2
cw_early_pin      early_pin      0 2f
cw_early_buffered early_buffered 0 3f

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* Inputs and outputs follow the wrapper's port list, vectors MSB first.
ainputs [clock_buffered reset_buffered early_buffered] [clock_digital reset_digital early_digital] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

acore [clock_digital reset_digital early_digital]
+ [code7_digital code6_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital]
+ loop_logic
.model loop_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["cosim_loop_core.vvp" "+preset_code=100" "+step_select=10"]

aoutputs [code7_digital code6_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital]
+ [code7 code6 code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={supply} out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

* -----------------------------------------------------------------------------
* Code buffers and load
* -----------------------------------------------------------------------------
.subckt code_driver in out vdd vss
xbuffer in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
cw_out out 0 3f
cload  out 0 10f
.ends

xdrive7 code7 bit7 vdd vss code_driver
xdrive6 code6 bit6 vdd vss code_driver
xdrive5 code5 bit5 vdd vss code_driver
xdrive4 code4 bit4 vdd vss code_driver
xdrive3 code3 bit3 vdd vss code_driver
xdrive2 code2 bit2 vdd vss code_driver
xdrive1 code1 bit1 vdd vss code_driver
xdrive0 code0 bit0 vdd vss code_driver

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
tran 100p 850n
let threshold = 0.9
let code = 128*(v(bit7) gt threshold) + 64*(v(bit6) gt threshold) + 32*(v(bit5) gt threshold)
+ + 16*(v(bit4) gt threshold) + 8*(v(bit3) gt threshold) + 4*(v(bit2) gt threshold)
+ + 2*(v(bit1) gt threshold) + (v(bit0) gt threshold)
linearize code
let sample = 25n
while sample < 850n
  let index = floor(sample / 100p + 0.5)
  let value = code[index]
  echo "code_sample $&sample $&value"
  let sample = sample + 20n
end
.endc

.end
