energy case: flat 200 uA on the open supply

* expect_absent comparator_fj
* expect_absent open_fj
* expect_absent energy_ratio
* expect_said no switching charge on a supply, so no energy is printed
* expect o1_cm_stop_v 0.17968 0.002

* parameters
.param vdd=1.8
.param tclk=8.333n tfirst=2n
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}

* supplies, pulses on one and a flat load on the other
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
IA vdda 0 PULSE(0 100u {tfirst} 100p 100p 900p {tclk})
RB vddb 0 9k

* comparator stand-in, O1 ramps at 10 mV/ns and 4 mV/ns
.subckt core
VO1P o1p 0 PWL(0 0 100n 1)
VO1N o1n 0 PWL(0 0.2 100n 0.6)
.ends
.subckt standin
VSTOP stop 0 PULSE(0 {vdd} {tfirst+1n} 100p 100p 1n {tclk})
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
