# taphase_cal on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = taphase_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/taphase_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the clk_osc period. Left alone, the flow reads the first -period of the SDC (clk_ref's
# 1000 ns) as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Corners
# The cold ss library is used because it is the slower of the two 1.60 V ss libraries on this logic.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 150 150
export CORE_AREA = 10 10 140 140
export PLACE_DENSITY = 0.5

# Repair hold past zero, so the fast corner still holds after extraction
export HOLD_SLACK_MARGIN = 0.1
