# Sequencer on sky130hd

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/sequencer.sdc

# time the slow and the fast corner in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# buffer the ports with a plain buffer
# Left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1 for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# fixed router seed
export OR_SEED = 1
