# =============================================================================
# pre_grt.tcl          global routing capacity, for global route alone
# =============================================================================
# The kit derates every layer by 20% at floorplan, and global placement reads
# the same figures. Here, after placement, met1 and met2 are derated further
# for global route alone, so that less of its wire lies among the cells' pins.
set_global_routing_layer_adjustment met1-met2 0.5
