# oleslope sequencer in ORFS

export DESIGN_NAME = oleslope_seq
export PLATFORM    = sky130hd

# read the sources from the project
export OLESLOPE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES = $(OLESLOPE_ROOT)/rtl/oleslope_seq.sv
export SDC_FILE      = $(OLESLOPE_ROOT)/flow/oleslope_seq.sdc

# size the floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# time and repair at the slow and fast corners
export PDK_ROOT ?= /opt/pdk
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# report the worst slack at each corner for benches/flow.tcl
export POST_FINAL_REPORT_TCL = $(OLESLOPE_ROOT)/flow/corner_slack.tcl
