# =============================================================================
# config.mk            pll_logic through the stock flow on sky130hd
# =============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = pll_logic
export PLATFORM           = sky130hd
export LOGIC_RTL         ?= $(FLOW_DIR)/../rtl
export VERILOG_FILES      = $(sort $(wildcard $(LOGIC_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang

# The flow clears SDC_FILE before clock tree synthesis, so post_cts.tcl reads
# the constraints again through a name of its own.
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export LOGIC_SDC          = $(SDC_FILE)

# ABC takes the REF period in ps. Read from the SDC, it would get ns as ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The sign flop's half-cycle path runs through the accumulator's adders. With
# operators kept as modules, timing repair can swap each adder for a faster
# one. The kit's ripple adders missed that path by 1.5 ns at the slow corner.
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
# Placement stays as it was: spreading it (PLACE_DENSITY 0.33, run f_spread)
# saved 50 s of detailed routing but lengthened the clock tree, 4.06 to
# 4.23 mW; a smaller die (CORE_UTILIZATION 40, PLACE_DENSITY 0.50, run
# f_compact_pa) took 48 s longer over its first detailed route.
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.40
export IO_CONSTRAINTS     = $(FLOW_DIR)/pins.tcl

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
# benches/flow.py passes NUM_CORES on make's command line from FLOW_CORES (1 or
# 2), which overrides this default.
export NUM_CORES         ?= 1

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
# Global route runs pin access (4 minutes in CI, 170 s here) and keeps the
# access points in the database, also for the cells its repairs resize or add;
# detailed_route ran it again from the start. -no_pin_access reuses them: the
# first route found the same 3175 violations and took 417 s instead of 623 s
# (runs f_base, f_pa2). DETAILED_ROUTE_ARGS replaces the stock arguments, so
# these are the stock ones with -no_pin_access added.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Diodes added after detailed routing have no access points, and the stock
# antenna loop would route again with -no_pin_access and fail (DRT-0218, run
# f_pa); post_drt.tcl is that loop with pin access kept for the route again.
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/post_drt.tcl

# Global route put its wire on met1 and met2 among the pins; derating those two
# layers for global route alone sends more of it to met3 and met4, and the first
# detailed route began at 2283 violations instead of 3175 and took 329 s instead
# of 417 s (runs f_pa2, f_grtadj). Placed through FASTROUTE_TCL instead, the
# derating reached placement, which spread the cells: 4.23 mW (run f_layers).
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_grt.tcl

# A second antenna repair after global route, with a margin, meant to give
# diodes to the nets that detailed routing finds over the ratio, since each
# repair after detailed routing costs a route with its own pin access. It
# repaired 13 nets but the loop after detailed routing still had one round, for
# 4 nets (run f_grtadj); with diodes alone at 20% and 50% it left 6 and 7
# (runs f_d20, f_d50). It stays because the timed configuration holds it; a run
# without it and pre_grt.tcl's derating together was not made.
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl
