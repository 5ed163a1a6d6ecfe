energy case: the comparator's DEC stays still in the 1 mV group

* expect_absent energy_ratio
* expect_absent comparator_fj
* expect_said deca moved 0 times in the small group instead of 4

.param stuck_a=2 stuck_b=0 single_stop=0
.include common/energy_signals.spice

* supply currents, one 1 ns pulse in each evaluation of the 1, 20 and 200 mV groups: 100 uA are 180 fJ at 1.8 V
IA1 vdda 0 pulse(0 100u {tevaluate(1)} 100p 100p 900p {tclk} 4)
IA2 vdda 0 pulse(0 120u {tevaluate(6)} 100p 100p 900p {tclk} 4)
IA3 vdda 0 pulse(0 140u {tevaluate(11)} 100p 100p 900p {tclk} 4)
IB1 vddb 0 pulse(0 200u {tevaluate(1)} 100p 100p 900p {tclk} 4)
IB2 vddb 0 pulse(0 200u {tevaluate(6)} 100p 100p 900p {tclk} 4)
IB3 vddb 0 pulse(0 200u {tevaluate(11)} 100p 100p 900p {tclk} 4)
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}

.control
set num_threads=1
tran 10p 131n
.endc

.include ../../benches/measure/energy.ctl
.end
