# ==============================================================================
# post_cts.tcl                Timing repair against the built tree
# ==============================================================================

# SDC_FILE is cleared by this stage, so the path comes as CONTROL_SDC
set ::clock_tree_built 1
source $::env(CONTROL_SDC)

repair_timing_helper
detailed_placement
