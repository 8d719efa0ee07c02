export PROJECT_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
FLOW_DIR := $(PROJECT_ROOT)/tools/flow
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = venfracsynth_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %_cosim.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is gone by the time the post-CTS hook runs
export CONSTRAINTS_SDC = $(SDC_FILE)

# both corners repaired; the nearest kit corners outside the specification's 1.71 to 1.89 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan. One free site on either side of every cell leaves the router room at the pins,
# which halves the time of pin access and detailed routing.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair after the tree, with the SDC read again
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# slack of each corner and antennas, for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
