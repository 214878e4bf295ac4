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
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.40

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export NUM_CORES         ?= 1
