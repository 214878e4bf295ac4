# =============================================================================
# post_grt.tcl         antenna repair with a margin after global routing
# =============================================================================
# The stock repair has just run without a margin; this one catches the nets
# that detailed routing would find a little over the ratio.
repair_antennas -ratio_margin 20 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
