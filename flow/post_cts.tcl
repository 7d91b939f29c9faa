# ==============================================================================
# post_cts.tcl : timing repair against the built clock tree
# ==============================================================================
# SDC_FILE is no longer set at this stage, so the constraints come in through
# HABIX_SDC.

set ::clock_tree_built 1
source $::env(HABIX_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
