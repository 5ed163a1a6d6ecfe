timer measurement, STOP that never rises

* expectations
* expect_absent delay_ns
* expect_absent tracking
* expect_said no delay is printed

* parameters
.param vdd=1.8 tclk=8.333n tfirst=1n vcommon=0.6
.param delay={vcommon > 0.3 ? 1.5n : 0.5n}

* clock crossing half 50 ps after its source edge, STOP crossing half after the delay
VCK clk 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
VSTOP stop 0 0

.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}

.include ../../benches/measure/timer.ctl

.end
