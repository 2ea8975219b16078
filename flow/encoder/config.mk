# Encoder flow on sky130hd

# Locate the sources from this file, so that the flow runs from any folder
ENCODER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ENCODER_ROOT := $(abspath $(ENCODER_FLOW_DIR)/../..)

export DESIGN_NAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export SDC_FILE = $(ENCODER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair both timing corners, slow for setup and fast for hold
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die for the 71 pins
export CORE_UTILIZATION = 40

# Set the core count, which otherwise defaults to nproc
export NUM_CORES = 1
