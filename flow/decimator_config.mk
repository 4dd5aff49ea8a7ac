DECIMATOR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME     = sinc3_decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE      = $(DECIMATOR_ROOT)/flow/decimator.sdc
export DECIMATOR_SDC = $(SDC_FILE)

# CORNERS
LIBERTY_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# TIMING REPAIR
# The tree's own repair is replaced by the one in the post-CTS script, after the constraints
# are read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DECIMATOR_ROOT)/flow/decimator_post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
