# fr_cal on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design
export DESIGN_NAME = fr_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/fr_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/fr_cal.sdc

# Size the floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Pad conb_1 before each legalisation, and repair once the ports follow the built tree
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/run.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/run.tcl
export POST_CTS_TCL = $(FLOW_DIR)/run.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/run.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export FR_CAL_SDC = $(SDC_FILE)

# Share the machine
export NUM_CORES ?= 2
