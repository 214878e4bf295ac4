# =============================================================================
# pins.tcl             register port pins on one edge
# =============================================================================
# The read from addr to rdata passes no flop and has 4 ns of the period. Left
# to the pin placer, rdata pins went to three edges, up to 476 um from addr,
# and the path missed setup at the slow corner by 0.12 ns (run flow1).
set port_pins {we}
for {set index 0} {$index < 4} {incr index} {
    lappend port_pins "addr\[$index\]"
}
for {set index 0} {$index < 16} {incr index} {
    lappend port_pins "wdata\[$index\]" "rdata\[$index\]"
}
set_io_pin_constraint -region bottom:* -pin_names $port_pins
