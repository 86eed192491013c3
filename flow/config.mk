# ---------------------------------------------------------------------------
# config.mk  ORFS design configuration of tolrail_logic
# ---------------------------------------------------------------------------

CONFIG_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME     = tolrail_logic
export DESIGN_NICKNAME = tolrail_logic
export PLATFORM        = ihp-sg13g2

# slang defines SYNTHESIS, which selects the kit clock gate. The platform
# lists sg13g2_lgcp_1 as dont_use, so only the explicit instance maps to it.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/tolrail_logic.sv \
                            $(PROJECT_DIR)/rtl/tolrail_clock_gate.sv

# The flow unsets SDC_FILE before POST_CTS_TCL, which reads TOLRAIL_SDC
export SDC_FILE    = $(CONFIG_DIR)/tolrail_logic.sdc
export TOLRAIL_SDC = $(CONFIG_DIR)/tolrail_logic.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# Repair sees both corners, and hold keeps 0.1 ns in hand
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The stock power ring needs the 25 um margin. A 60 um die stops at PDN-0351.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125

export MAKE_TRACKS = $(CONFIG_DIR)/make_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds for the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the SDC is read again on the built tree, because
# the port delays count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CONFIG_DIR)/post_cts.tcl

# ---------------------------------------------------------------------------
# Route and finish
# ---------------------------------------------------------------------------

export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
