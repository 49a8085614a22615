# ============================================================================
# post_cts.tcl  -  SDC read again on the built tree, then repair
# ============================================================================

set ::clock_tree_built 1

# SDC_FILE is dropped by this stage, so the path comes under a name of its own.
source $::env(MULREF_SAR_SDC)

repair_timing_helper
detailed_placement
