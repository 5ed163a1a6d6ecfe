* comparator_open: comparator with STOP tied low and no timer, for the energy reference

.subckt comparator_open CLKC INP INN DEC VDD VSS
XCLK CLKC VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
XCORE CLK VSS INP INN OUTP OUTN VDD VSS comparator_core
XBUFN OUTN VSS VSS VDD VDD SETB sky130_fd_sc_hd__buf_1
XBUFP OUTP VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1
XSET SETB DECB VSS VSS VDD VDD DEC sky130_fd_sc_hd__nand2_1
XRST RSTB DEC VSS VSS VDD VDD DECB sky130_fd_sc_hd__nand2_1
.ends
