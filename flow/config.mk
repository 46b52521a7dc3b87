# =============================================================================
# config.mk  ORFS configuration of sar_ctrl on ihp-sg13g2
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Every stage repairs and reports at both corners, not only at the slow one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid, so detailed routing takes
# three times as long with them.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Finishing
# -----------------------------------------------------------------------------
# Decap cells placed as fill break the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
