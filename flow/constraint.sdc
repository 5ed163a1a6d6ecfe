# sar_logic timing at 120 MHz
current_design sar_logic

set period 8.333
set half_period [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads of the converter's own cells
# CLK comes straight from the converter's pin, whose driver the converter bench simulates. We keep the
# 0.32 ns slew of a clkbuf_1 into this pin at slow, slower than the bench's own clock edge.
set_input_transition 0.32 [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {RST_N DEC}]
# 2.3 fF covers a buf_1, buf_2, buf_4 or nor2b_1 input at the slow corner, and the MSB buf_8 takes 6.3 fF
set_load 0.0023 [all_outputs]
set_load 0.0063 [get_ports {DACP[6] DACN[6]}]

# The DAC has the rest of the high phase to settle and CMP_EN must be stable before CLK falls.
set_output_delay $half_period -clock clk [get_ports {DACP[*] DACN[*] CMP_EN}]
set_output_delay -min 0 -clock clk [get_ports {DACP[*] DACN[*] CMP_EN}]

# DEC comes from the comparator within the 3 ns decision limit after CLKC rises, and the nor2b_1 clock gate
# raises CLKC 0.48 ns after CLK falls at slow (0.479 ns in the conversion bench, ss, 1.62 V, -40 C). The limit is
# timed from CLKC to the comparator's DEC, so it holds the set-reset latch, and the driving cell stands for the
# decision buffer.
set clock_gate 0.48
set decision_limit 3.0
set_input_delay [expr {$half_period + $clock_gate + $decision_limit}] -clock clk [get_ports DEC]

# SAMPLE and BOOST get the DAC's half cycle, so the switches open and boost early in the high phase
set_output_delay $half_period -clock clk [get_ports {SAMPLE BOOST}]
set_output_delay -min 0 -clock clk [get_ports {SAMPLE BOOST}]

# DATA and DONE are taken by the next block on the following edge, which we leave four fifths of the period
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {DATA[*] DONE}]
set_output_delay -min 0 -clock clk [get_ports {DATA[*] DONE}]

# RST_N is asynchronous and only reaches the two-stage synchronizer, so it keeps a one-period bound and no removal check
set_max_delay $period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
