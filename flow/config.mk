# ============================================================================
# config.mk  -  OpenROAD flow settings for the SAR
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = mulref_sar
export DESIGN_NICKNAME = mulref_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_DIR)/../rtl/mulref_sar.sv
export SDC_FILE        = $(FLOW_DIR)/mulref_sar.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock tree too, at the leaves
# through the cluster size and at the root through the buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays follow the built tree, so the SDC is read again once the tree
# exists and timing is repaired there in place of the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export MULREF_SAR_SDC         = $(SDC_FILE)

# Hold is repaired with 0.1 ns to spare, because the repair's own estimate
# and the final extracted timing differ by some tens of picoseconds.
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, and the decap cells' Metal1 inside the
# row could then short to routes, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
