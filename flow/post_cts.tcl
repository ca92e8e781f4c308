# After clock tree synthesis (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): read the SDC again
# now that the tree exists, so the port delays count from the mean clock arrival, then repair
# setup and hold at both corners and legalise.
set ::clock_tree_built 1
log_cmd source $::env(PICRAMP_SDC)
estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement failed after post-CTS repair: $msg"
}
check_placement -verbose
