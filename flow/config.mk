# The controller through the stock OpenROAD flow (ORFS) on sky130hd. flow/run.sh runs
# $FLOW_HOME's make with DESIGN_CONFIG set to this file and its folders under build/flow.
export JERRAIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = controller
export PLATFORM    = sky130hd

# The RTL as the project's own synthesis reads it (rtl/synth.tcl), with the same front end
export VERILOG_FILES      = $(JERRAIL_ROOT)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(JERRAIL_ROOT)/flow/controller.sdc
# SDC_FILE is erased before the clock tree stage, so flow/post_cts.tcl finds the SDC under this name
export JERRAIL_SDC        = $(SDC_FILE)
# At 50 ns the logic has tens of ns to spare, so abc maps for area (and less switched charge)
export ABC_AREA = 1

# The flow repairs every corner it is given: the kit's slow and fast Liberty, which lie outside the
# specification's 1.75 to 1.85 V and 0 to 85 C on both sides (synthesis keeps the platform's typical)
KIT_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: 181 cells and 1,534 um2 after synthesis, in a square core at 40% that leaves room
# for the taps, the hold buffers and two met4 and met5 straps of the platform's grid (27 um pitch)
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# Timing repair: the port budgets follow the built tree, so the clock tree stage's own repair is
# replaced by flow/post_cts.tcl, which reads the SDC again first; hold is repaired 0.1 ns past zero
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(JERRAIL_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
