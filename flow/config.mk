FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = brodem_cal
export DESIGN_NICKNAME = calflow
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/brodem_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/brodem_cal.sdc
export CAL_SDC_FILE = $(FLOW_DIR)/brodem_cal.sdc

# CORNERS
# The platform itself carries only the typical view, so both corners come from the PDK.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.45

# TIMING REPAIR AFTER THE TREE
# SDC_FILE is unset by the time the hook runs, so the hook reads the SDC under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export NUM_CORES = 2
