PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar.sv
export SDC_FILE = $(PROJECT_DIR)/flow/sar.sdc

# synthesis
# Yosys's own reader fails on the conditional after a return in sar.sv, so slang reads it.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
# ABC takes the SDC period as picoseconds, so the 100 ns period is given here
export ABC_CLOCK_PERIOD_IN_PS = 100000

# timing corners
# ss at -40 C is slower here than ss at 100 C, as cold is slow at 1.60 V. The kit's fastest view
# is at 1.95 V, 30 mV under the supply's upper limit.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repair works on estimated wires, so it aims 0.3 ns above zero to leave margin after
# extraction (the reset release's removal checks are the closest).
export HOLD_SLACK_MARGIN = 0.3

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
