# rx_seq flow settings for sky130hd

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_seq
export DESIGN_NICKNAME = rx_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/rx_seq.sv
export SDC_FILE = $(ROOT)/flow/rx_seq/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at the corners of the worst setup and hold slack
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Fix a 60 um die with room for the power straps (27 um pitch on met4 and met5)
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
