# =============================================================================
# lock_activity.tcl    clocks and switching activity of pll_logic in lock
# =============================================================================
# FB at the reference rate and MON at 1.0 GHz / 32; the gated reference is
# open and follows REF. The sense flop's decision toggles about every other
# REF cycle in lock; the register port is held quiet and the reset released.
create_clock -name fb  -period 20.000 [get_ports fb]
create_clock -name mon -period 32.000 [get_ports mon]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
set_power_activity -input_ports [get_ports early] -activity 0.5 -duty 0.5 -clock ref_clk

# -----------------------------------------------------------------------------
# Clock gates
# -----------------------------------------------------------------------------
# The self-test, the band search and the count window are idle in lock and the
# register port is quiet, so their clock gates are closed. Their enables come
# from state flops, whose duty the timer would otherwise guess from quiet
# inputs. A gate missing from this list, or a listed one missing, stops the
# report.
set closed_gates {register_block.gate.gate search.gate.gate test.gate.gate window.gate.gate}

set found_gates {}
foreach gate [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *] {
    lappend found_gates [get_full_name $gate]
}
if {[lsort $found_gates] ne [lsort $closed_gates]} {
    error "clock gates [lsort $found_gates], expected [lsort $closed_gates]"
}
foreach gate $closed_gates {
    set_power_activity -pins [get_pins $gate/GATE] -activity 0.0 -duty 0.0
}
