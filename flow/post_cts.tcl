# =============================================================================
# post_cts.tcl         timing repair against the built clock tree
# =============================================================================

# Port budgets count from the tree's mean arrival, known only from here on,
# so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
