# =============================================================================
# post_drt.tcl         antenna repair after detailed routing
# =============================================================================
# The stock loop of detail_route.tcl, but the route after each repair runs pin
# access again: the first route reused global route's access points
# (-no_pin_access), and the diodes added here have none.
set reroute [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set iterations 0
while {[check_antennas] && $iterations < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    repair_antennas
    detailed_route {*}$reroute
    incr iterations
}
