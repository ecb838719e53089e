# Controller place and route

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
PDK_ROOT ?= /opt/pdk
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

# Keep every output in the project's build folder
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

# Read the SystemVerilog with the slang front end, as the project's own synthesis does
export VERILOG_FILES = $(PROJECT_DIR)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/controller/constraint.sdc

# Repair and time at both ends of the VDDL range
# The fast corner uses the cold library, the faster of the two at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Keep the RTL's clock buffer, and report slack at each corner
export PRE_FLOORPLAN_TCL = $(PROJECT_DIR)/flow/controller/keep_clock_buffer.tcl
export POST_PDN_TCL = $(PROJECT_DIR)/flow/controller/keep_clock_buffer.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/controller/corner_slack.tcl
