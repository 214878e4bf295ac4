# =============================================================================
# constraint.sdc       pll_logic clocks, port budgets and derates
# =============================================================================
source /opt/signoff/sdc.tcl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
create_clock -name ref_clk   -period 20.000 [get_ports ref_clk]
create_clock -name ref_gated -period 20.000 [get_ports ref_gated]

# FB runs faster than REF during the band search. The bound is the fastest
# band at any corner (2.4 GHz) through the least feedback ratio of 16, and the
# monitor's divide-by-32 of the same ring.
create_clock -name fb        -period  6.667 [get_ports fb]
create_clock -name mon       -period 13.333 [get_ports mon]

# The domains meet only through Gray counts and two-flop synchronisers, so
# their crossings are not timed.
set_clock_groups -asynchronous \
    -group ref_clk -group ref_gated -group fb -group mon

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# -----------------------------------------------------------------------------
# Drivers, loads and derates
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load         0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Port budgets
# -----------------------------------------------------------------------------
set outside [at_mean_arrival ref_clk]

# Register port and reset come from SoC flops on REF, and outputs go to SoC
# or analog-core flops on REF: 8 ns of the 20 ns period is left to each side.
set inputs [get_ports {rst_n addr[*] wdata[*] we}]
set_input_delay  {*}$outside -max 8.0 $inputs
set_input_delay  {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 8.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Half-cycle path: the sense flop changes early after the rising REF edge and
# the falling edge captures it, so the sense flop gets 7 ns of the 10 ns.
set_input_delay  {*}$outside -max 7.0 [get_ports early]
set_input_delay  {*}$outside -min 0.5 [get_ports early]
