* wimsar VREF decoupling beside the arrays

.subckt vref_decap VREF VSS
* twelve nfet_01v8 gates of 50 x 4 um, about 20 pF
* The MSB step draws about 1.2 pC. With this the dip is near 10 mV and gone within a nanosecond, long
* before the next evaluation.
xdecap0 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap3 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap4 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap5 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap6 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap7 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap8 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap9 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap10 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdecap11 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends vref_decap
