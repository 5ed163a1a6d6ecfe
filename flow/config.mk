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

# no mux2 cells
# At ss a mux2 takes up to 0.64 ns, which no register enable on DEC's late path can spare, so enables
# become NAND logic.
export DONT_USE_CELLS = sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__mux2_8

# slow and fast corners
# We take the coldest view at each voltage. The slow one matches the converter's slow corner
# (ss, -40 C), and at 1.95 V the cold ff cells are faster than the hot ones, so hold sees its worst case.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair aims at 0.4 ns of setup slack, more than it can reach on DEC, so that it keeps working on DEC's
# path after the constraint is met: every picosecond there is time that the comparator gets at slow.
export SETUP_SLACK_MARGIN = 0.4
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# clock to output
# The converter bench takes the slowest clock to output as its d_cosim delay, so we leave the outputs
# without port buffers (each drives one gate next to the block). TritonCTS puts at most 15 registers on a
# leaf under a root buffer, so flow/clock_root.tcl places one clkbuf_16 at the CLK pin for all 41 registers
# before CTS, and CTS then leaves the net alone. The pin load is simulated on the converter's clkbuf_1.
export BUFFER_PORTS_ARGS = -inputs
export PRE_CTS_TCL = $(FLOW_DIR)clock_root.tcl
export CTS_ARGS = -clk_nets CLK -buf_list sky130_fd_sc_hd__clkbuf_16
