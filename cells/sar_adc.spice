* wimsar top level: analog blocks, kit interface cells and the SAR logic in d_cosim

.include $ROOT/cells/logic_timing.spice

.subckt sar_adc VINP VINN CLK RST_N DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DONE VDD VSS VREF

* The body is its own file so that the power bench can place it at the top of its deck, where
* ngspice can probe the comparator's supply pin.
.include $ROOT/cells/sar_adc_body.spice

.ends sar_adc
