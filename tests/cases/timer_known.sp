timer measurement, STOP 1.5 ns after the clock at Vcm 0.6 and 0.5 ns at 0.005

* expectations
* expect delay_high_ns 1.5 0.01
* expect delay_low_ns 0.5 0.01
* expect delay_ns 1.5 0.01
* expect delay_ns 0.5 0.01
* expect tracking 0.3333 0.005

* parameters
.param vdd=1.8 tclk=8.333n tfirst=1n vcommon=0.6
.param delay={vcommon > 0.3 ? 1.5n : 0.5n}

* clock crossing half 50 ps after its source edge, STOP crossing half after the delay
VCK clk 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
VSTOP stop 0 PWL(0 0 {tfirst+delay} 0 {tfirst+delay+100p} {vdd})

.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}

.include ../../benches/measure/timer.ctl

.end
