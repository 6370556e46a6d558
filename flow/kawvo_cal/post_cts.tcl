# ----------------------------------------------------------------------------
# post_cts.tcl: timing repair on the built clock tree
# ----------------------------------------------------------------------------

# SDC again, now with propagated clocks
set ::clock_tree_built 1
source $::env(KAWVO_SDC)

repair_timing_helper
source $::env(KAWVO_FLOW_DIR)/pad_conb.tcl
detailed_placement
check_placement -verbose
