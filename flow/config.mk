FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = heir_trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/heir_trim_search.sv
export SDC_FILE = $(FLOW_DIR)/heir_trim_search.sdc

# yosys reads the RTL itself, because slang takes no flop with both an asynchronous set
# and reset (the state bit that pd sets and rst_n clears)
export SYNTH_HDL_FRONTEND =

# the kit's libraries nearest the slow and fast ends of 1.62 to 1.98 V and 0 to 105 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 50
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
