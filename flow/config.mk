# ORFS configuration of the logic

# this folder, whatever the caller's working directory
LOGIC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = teapipe_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_FLOW_DIR)/../rtl/teapipe_logic.sv \
                       $(LOGIC_FLOW_DIR)/../rtl/teapipe_correct.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# Read the RTL with slang, because Yosys' own parser rejects a size cast after return
# (teapipe_correct.sv)
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before CTS, so the post-CTS hook reads this copy of the path
export LOGIC_SDC = $(LOGIC_FLOW_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# repair at both kit corners
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree from our own hook, which reads the constraints again once the
# tree is built, so that the clock is propagated while timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl
