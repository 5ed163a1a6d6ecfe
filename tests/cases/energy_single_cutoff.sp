energy case: a single cut-off

* expect comparator_fj 180 2
* expect open_fj 360 4
* expect energy_ratio 0.5 0.005
* expect_absent o1_cm_stop_v
* expect_said no second cut-off, so no O1 common mode is printed

* parameters
.param vdd=1.8
.param tclk=8.333n tfirst=2n
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}

* supplies, one 1 ns current pulse a clock
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
IA vdda 0 PULSE(0 100u {tfirst} 100p 100p 900p {tclk})
IB vddb 0 PULSE(0 200u {tfirst} 100p 100p 900p {tclk})

* comparator stand-in, STOP pulses once
.subckt core
VO1P o1p 0 PWL(0 0 100n 1)
VO1N o1n 0 PWL(0 0.2 100n 0.6)
.ends
.subckt standin
VSTOP stop 0 PWL(0 0 {tfirst+1n} 0 {tfirst+1.1n} {vdd} {tfirst+2.1n} {vdd} {tfirst+2.2n} 0)
xcore core
.ends
xa standin

.control
set num_threads=1
let tstop = tfirst + 7*tclk
tran 10p $&tstop
.endc

.include ../../benches/measure/energy.ctl
.end
