blocks case: a bench that includes a fixture, a measurement and the kit
.include $ROOT/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VDD vdd 0 {vdd}
.include measure/probe.ctl
.end
