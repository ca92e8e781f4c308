# Sign-off style STA of the routed picramp_ctrl at one corner (OpenROAD/OpenSTA), for benches/flow.py.
# Environment: FLOW_ODB (routed odb), FLOW_LIB (the corner's Liberty), FLOW_RCX (OpenRCX rules of the
# matching RC corner), FLOW_SDC (the design's SDC), FLOW_SPEF (SPEF to write), FLOW_REPORT (paths).
# Prints 'FLOW_STA setup_slack_ns = X', 'FLOW_STA hold_slack_ns = X' and the same two of the capture paths
# ('FLOW_STA capture_setup_slack_ns = X', ...) and exits 0, or exits 1.

proc fail {msg} {
  puts "FLOW_STA error: $msg"
  exit 1
}

foreach var {FLOW_ODB FLOW_LIB FLOW_RCX FLOW_SDC FLOW_SPEF FLOW_REPORT} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { fail "$var is not set" }
}
foreach var {FLOW_ODB FLOW_LIB FLOW_RCX FLOW_SDC} {
  if {![file exists $::env($var)]} { fail "$var: $::env($var) does not exist" }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# Parasitics of the routed layout at this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# The SDC as the flow reads it after the tree (propagated clock, port budgets from the mean arrival).
# The SPEF is read again after it, since a load set after the SPEF is timed wrongly until then.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set sta_recovery_removal_checks_enabled 1

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
set setup_ns [sta::time_sta_ui $setup]
set hold_ns [sta::time_sta_ui $hold]

set report [open $::env(FLOW_REPORT) w]
close $report
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $::env(FLOW_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_REPORT)
check_setup -verbose >> $::env(FLOW_REPORT)
report_parasitic_annotation >> $::env(FLOW_REPORT)

if {![string is double -strict $setup_ns] || ![string is double -strict $hold_ns]} {
  fail "no slack found (setup '$setup_ns', hold '$hold_ns')"
}
if {abs($setup_ns) > 1e20 || abs($hold_ns) > 1e20} {
  fail "no constrained path (setup $setup_ns, hold $hold_ns)"
}

# Capture paths, from the Gray count's flip-flops to the column's capture registers. Synthesis merges
# the Gray MSB into the binary count's MSB, which holds the same bit, so that flop is taken too.
set gray_flops [get_cells -quiet {sequencer.count_gray* sequencer.count[10]*}]
set capture_flops [get_cells -quiet {capture.reset_gray* capture.signal_gray*}]
if {[llength $gray_flops] < 11} { fail "[llength $gray_flops] flip-flops of the Gray count found, expected 11" }
if {[llength $capture_flops] != 22} { fail "[llength $capture_flops] capture registers found, expected 22" }

proc worst_capture_slack {from to delay} {
  set ends [find_timing_paths -from $from -to $to -path_delay $delay -group_path_count 1000 \
              -endpoint_path_count 1]
  if {[llength $ends] != [llength $to]} {
    fail "[llength $ends] capture registers reached from the Gray count ($delay), expected [llength $to]"
  }
  set worst ""
  foreach end $ends {
    set slack [get_property $end slack]
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  return $worst
}

set capture_setup_ns [worst_capture_slack $gray_flops $capture_flops max]
set capture_hold_ns [worst_capture_slack $gray_flops $capture_flops min]
report_checks -from $gray_flops -to $capture_flops -path_delay max -format full_clock_expanded -digits 3 \
  >> $::env(FLOW_REPORT)
report_checks -from $gray_flops -to $capture_flops -path_delay min -format full_clock_expanded -digits 3 \
  >> $::env(FLOW_REPORT)
if {![string is double -strict $capture_setup_ns] || ![string is double -strict $capture_hold_ns]} {
  fail "no capture slack found (setup '$capture_setup_ns', hold '$capture_hold_ns')"
}

puts [format "FLOW_STA setup_slack_ns = %.4f" $setup_ns]
puts [format "FLOW_STA hold_slack_ns = %.4f" $hold_ns]
puts [format "FLOW_STA capture_setup_slack_ns = %.4f" $capture_setup_ns]
puts [format "FLOW_STA capture_hold_slack_ns = %.4f" $capture_hold_ns]
exit 0
