FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

# rtl
export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = COLUMNS 128
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
# The kit has no Liberty at the ends of the logic supply (1.62 to 1.98 V, 0 to 70 C), so the
# nearest slow and fast ones are used.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired to 100 ps, more than the 5% derate takes from the short paths
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export NUM_CORES ?= 2
