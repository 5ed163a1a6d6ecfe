core measurement, outputs that never fall

* expectations
* expect_absent positive_ns
* expect_absent decision_ns
* expect_said no decision time is printed

* parameters
.param vdd=1.8 tclk=8.333n tfirst=1n

* clock crossing half 50 ps after each source edge
VCK clk 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
VOUTN outn 0 {vdd}
VOUTP outp 0 {vdd}

.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
set num_threads=1
tran 10p 14n
.endc

.include ../../benches/measure/core.ctl

.end
