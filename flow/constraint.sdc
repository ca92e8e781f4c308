# picramp_ctrl: 100 MHz on clk, ports budgeted for neighbouring logic on the same clock.
# Read by ORFS at every step, again after the clock tree (post_cts.tcl, with ::clock_tree_built 1),
# and by benches/flow_sta.tcl on the routed design, one corner at a time.

set period 10.0
set io_pct 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Neighbouring logic: a modest driver and a 10 fF load on every port
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the tree is built
# (before it, this is plain '-clock clk').
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period * $io_pct}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$period * $io_pct}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
