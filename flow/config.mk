# Band search on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = athring_band_search
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/athring_band_search.sv
export SDC_FILE = $(PROJECT_DIR)/flow/athring_band_search.sdc

# Machine
export NUM_CORES = 2
export TMPDIR = /tmp

# Synthesis
export SYNTH_ARGS = -noabc

# Timing corners
# Give the flow both corners, because it repairs timing only at the corners it loads.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Final report
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
