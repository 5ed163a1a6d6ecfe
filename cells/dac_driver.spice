* dac_driver: DAC bottom-plate driver for one capacitor unit

.subckt dac_driver IN OUT VREF VSS
* pull-up lvt in its own n-well at VREF, 2.2 um keeps its time constant under the pull-down's at slow
XPU OUT IN VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35 nf=1
+ ad=0.638 as=0.638 pd=4.98 ps=4.98
* pull-down, L 0.3 sets about 3.8 kohm at slow, 0.13 ns on a 35 fF unit
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dac_driver
