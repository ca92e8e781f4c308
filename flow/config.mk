# picramp control logic through the stock ORFS flow (sky130hd). Run by benches/flow.py:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=$SIGNOFF_DIR/orfs finish
# All paths here are absolute, from this file's own folder, so the flow can run from anywhere.

PICRAMP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PICRAMP_ROOT := $(abspath $(PICRAMP_FLOW)/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = picramp_ctrl
export DESIGN_NICKNAME = picramp_ctrl
export PLATFORM        = sky130hd

# SystemVerilog (typedef enum, int parameters, sized casts): read with the slang frontend built into yosys.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PICRAMP_ROOT)/rtl/picramp_sync.sv \
                       $(PICRAMP_ROOT)/rtl/picramp_unit_decoder.sv \
                       $(PICRAMP_ROOT)/rtl/picramp_sequencer.sv \
                       $(PICRAMP_ROOT)/rtl/picramp_capture.sv \
                       $(PICRAMP_ROOT)/rtl/picramp_cal.sv \
                       $(PICRAMP_ROOT)/rtl/picramp_ctrl.sv
export SDC_FILE = $(PICRAMP_FLOW)/constraint.sdc
# SDC_FILE is unset by the CTS step: the post-CTS hook reads the SDC again under this name.
export PICRAMP_SDC = $(PICRAMP_FLOW)/constraint.sdc

# Two corners for repair: slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement: a small block, loosely packed
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Timing repair: overfix setup and hold, so that the routed design keeps slack at both corners
# (setup margin 0.1 gave 0.49 ns at the slow corner after routing, 0.6 gave 0.72 ns).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.6
export TNS_END_PERCENT = 100

# The tree changes the port budgets (they count from the mean clock arrival), so repair after
# the tree runs in POST_CTS_TCL, with the SDC read again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PICRAMP_FLOW)/post_cts.tcl

# The machine's cores are shared
export NUM_CORES = 2
