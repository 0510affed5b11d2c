# Timing repair after the clock tree. With the tree built, the SDC sets the port delays from the
# registers' mean clock arrival, so it is read again before the repair.
source $::env(CTRL_FLOW_DIR)/pad_conb.tcl
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_metrics 4 "cts post repair timing"
