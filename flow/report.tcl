# =============================================================================
# report.tcl           routed pll_logic slack, power and area at one corner
# =============================================================================
# Slack in seconds and power in watts, as the timer holds them

set corner $::env(REPORT_CORNER)
set folder $::env(REPORT_FOLDER)

# -----------------------------------------------------------------------------
# Layout, views and parasitics
# -----------------------------------------------------------------------------
read_liberty $::env(REPORT_LIBERTY)
read_db      $::env(REPORT_ODB)

set spef $folder/$corner.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RULES)
write_spef $spef

# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# The SDC asks for clock arrivals after its loads, so parasitics are read
# again for every load to reach the timer.
read_spef $spef

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
if {$corner ne "typical"} {
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
        -fields {slew cap fanout} > $folder/$corner\_setup.rpt
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
        -fields {slew cap fanout} > $folder/$corner\_hold.rpt
    check_setup -verbose > $folder/$corner\_check_setup.rpt
    puts "slack setup $corner [format %.6e [sta::worst_slack_cmd max]]"
    puts "slack hold $corner [format %.6e [sta::worst_slack_cmd min]]"
    exit
}

# -----------------------------------------------------------------------------
# Power in lock
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] lock_activity.tcl]
report_power > $folder/power.rpt

puts "power total [format %.6e [lindex [sta::design_power [sta::cmd_scene]] 3]]"

# -----------------------------------------------------------------------------
# Standard cells
# -----------------------------------------------------------------------------
# Taps and fillers are left out; antenna diodes and buffers count.
set cells 0
set area 0.0
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE" && [$master getType] ne "CORE_ANTENNACELL"} continue
    if {[string match *fill* [$master getName]] || [string match *decap* [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
puts "cells total $cells"
puts "area total [format %.3f $area]"
