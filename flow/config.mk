# sar_logic on sky130hd
export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

export FLOW_DIR      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/sar_logic.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# slow and fast corners
# We take the coldest view at each voltage. The slow one matches the converter's slow corner
# (ss, -40 C), and at 1.95 V the cold ff cells are faster than the hot ones, so hold sees its worst case.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# clock to output
# The converter bench takes the slowest clock to output as its d_cosim delay, so we leave the outputs
# without port buffers (each drives one gate next to the block) and build the tree from clkbuf_8 in two levels.
export BUFFER_PORTS_ARGS = -inputs
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_8
export CTS_CLUSTER_SIZE = 40
export CTS_CLUSTER_DIAMETER = 100
