# Wake sequencer: the stock OpenROAD flow (ORFS at $FLOW_HOME) on sky130hd
# Run by scripts/flow.sh, which puts the work in build/flow/ (WORK_HOME), never here.

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

# SystemVerilog through Yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# Time and repair both Liberty corners, not the typical one alone; these are the slow and
# fast corners that signoff uses for sky130hd blocks
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold past zero, so the derated worst corner keeps a margin
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0

# About 40 cells: a fixed die big enough for the power grid's met4 and met5 stripes
# (27 um pitch), two of each over the core
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# The equivalence and LEC checks need tools that this flow does not carry
export EQUIVALENCE_CHECK = 0

# Worst setup and hold slack at each corner, from the final session, for scripts/flow.sh
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/final_corners.tcl
