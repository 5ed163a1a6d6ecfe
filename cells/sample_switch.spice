* sample_switch: top-plate sampling switch, lvt transmission gate

.subckt sample_switch VIN TOP SAMPLE VDD VSS

* gate drive, one stage to the pmos gate and two to the nmos gate
XINV1P SAMPLE_B SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XINV1N SAMPLE_B SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV2P GATE_N SAMPLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XINV2N GATE_N SAMPLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch pair, TOP on the inner diffusions to keep its junctions small
* Sized for the gain error at the code ends, which their channel charge at turn-off and their
* junctions set, and not for the on-resistance spread, which is over its budget at this size.
* nmos lvt 6 um carries the lower half, about 120 ohm at 0 V
XSWN TOP GATE_N VIN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
* pmos lvt 16 um carries the upper half, about 520 ohm at 1.2 V at tt
XSWP TOP SAMPLE_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends sample_switch
