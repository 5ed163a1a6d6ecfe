energy case: 100, 120 and 140 fC a decision against 200 fC, the 200 mV group worst

* expect energy_ratio_large 0.7 0.005
* expect energy_ratio_medium 0.6 0.005
* expect energy_ratio_small 0.5 0.005
* expect comparator_fj 252 2
* expect open_fj 360 3
* expect energy_ratio 0.7 0.005
* O1 at 10 mV/ns and 5 mV/ns, read at the STOP rise of evaluation 1, 14.55 ns
* expect o1_cm_stop_v 0.20912 0.002

.param stuck_a=0 stuck_b=0 single_stop=0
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
