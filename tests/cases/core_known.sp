core measurement, OUTN falling 0.8 ns after the first edge and OUTP 1.3 ns after the second

* expectations
* expect positive_ns 0.8 0.01
* expect negative_ns 1.3 0.01
* expect decision_ns 0.8 0.01
* expect decision_ns 1.3 0.01

* parameters
.param vdd=1.8 tclk=8.333n tfirst=1n

* clock crossing half 50 ps after each source edge
VCK clk 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
VOUTN outn 0 PWL(0 {vdd} {tfirst+0.8n} {vdd} {tfirst+0.9n} 0 {tfirst+0.5*tclk} 0 {tfirst+0.5*tclk+0.1n} {vdd})
VOUTP outp 0 PWL(0 {vdd} {tfirst+tclk+1.3n} {vdd} {tfirst+tclk+1.4n} 0 {tfirst+1.5*tclk} 0 {tfirst+1.5*tclk+0.1n} {vdd})

.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
set num_threads=1
tran 10p 14n
.endc

.include ../../benches/measure/core.ctl

.end
