# ORFS design configuration of the configuration register
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = isaro_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/isaro_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# floorplan
export CORE_UTILIZATION = 20

# corners and margins
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
