# Equalization logic through OpenROAD-flow-scripts

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = equalizer
export DESIGN_NICKNAME = equalizer
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/equalizer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair past zero to cover the gap between the flow's two-corner session and
# a separate analysis of each corner
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Fixed seed for the detailed router
export OR_SEED = 1

# Per-corner slack reports at the end of the flow
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
