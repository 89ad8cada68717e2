# ------------------------------------------------------------------------
# post_cts.tcl   timing repair on the built clock tree
# ------------------------------------------------------------------------

# The stock flow unsets SDC_FILE by this step, so the path comes in
# LAVETS_SDC.
set ::clock_tree_built 1
read_sdc $::env(LAVETS_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
