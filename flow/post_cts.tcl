# ==============================================================================
# post_cts.tcl : timing repair against the built clock tree
# ==============================================================================

# Port delays move to the mean arrival of each tree, so the constraints are
# read again before repair.
set ::clock_tree_built 1
source $::env(PITQUAD_SDC)
estimate_parasitics -placement

repair_timing_helper

source $::env(FLOW_DIR)padding.tcl
detailed_placement
check_placement -verbose
