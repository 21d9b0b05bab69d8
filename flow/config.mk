# the run script copies this folder and rtl/sequencer.sv into one design folder
DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)sequencer.sv
export SDC_FILE = $(DESIGN_DIR)sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the registers drive the outputs directly, because a port buffer adds 0.29 ns to CLK-to-output
# at the slow corner and the load is known
export BUFFER_PORTS_ARGS = -inputs

export PRE_CTS_TCL = $(DESIGN_DIR)pre_cts.tcl

export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 7
export NUM_CORES = 2
