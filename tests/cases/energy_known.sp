energy case: 100, 120 and 140 fC a decision against 200 fC, the small group worst

* expect energy_ratio_large 0.5 0.005
* expect energy_ratio_medium 0.6 0.005
* expect energy_ratio_small 0.7 0.005
* expect comparator_fj 252 2
* expect open_fj 360 3
* expect energy_ratio 0.7 0.005
* O1 at 10 mV/ns and 5 mV/ns, read at the STOP rise of evaluation 11, 97.88 ns
* expect o1_cm_stop_v 0.8341 0.002

.param stuck_a=0 stuck_b=0 single_stop=0
.include common/energy_signals.spice

* supply currents, one 1 ns pulse in each evaluation of a group: 100 uA are 180 fJ at 1.8 V
IALARGE vdda 0 pulse(0 100u {tevaluate(1)} 100p 100p 900p {tclk} 4)
IAMEDIUM vdda 0 pulse(0 120u {tevaluate(6)} 100p 100p 900p {tclk} 4)
IASMALL vdda 0 pulse(0 140u {tevaluate(11)} 100p 100p 900p {tclk} 4)
IBLARGE vddb 0 pulse(0 200u {tevaluate(1)} 100p 100p 900p {tclk} 4)
IBMEDIUM vddb 0 pulse(0 200u {tevaluate(6)} 100p 100p 900p {tclk} 4)
IBSMALL vddb 0 pulse(0 200u {tevaluate(11)} 100p 100p 900p {tclk} 4)
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}

.control
set num_threads=1
tran 10p 131n
.endc

.include ../../benches/measure/energy.ctl
.end
