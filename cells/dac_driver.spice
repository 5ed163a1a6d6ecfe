* dac_driver: DAC bottom-plate driver for one capacitor unit

.subckt dac_driver IN OUT VREF VSS
* pull-up lvt in its own n-well at VREF
* 0.6 um settles both directions within 3 ns at slow with margin. Its gate is most of the
* driver's input, which is recharged every conversion.
XPU OUT IN VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
* pull-down, L 0.3 sets about 3.8 kohm at slow, 0.13 ns on a 35 fF unit
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dac_driver
