* Signals shared by the energy measurement cases: the clock parameters, DEC of both comparators moving in
* every evaluation, and STOP and O1 stand-ins. Each case brings the supply currents, one 1 ns pulse a
* decision, and may replace a stand-in.

.param vdd=1.8
.param tclk=8.333n teval=5.1665n

* time of evaluation k
.func tevaluate(k) {teval + k*tclk}

* DEC of each comparator, toggling 0.5 ns into every evaluation
* A stuck DEC never moves (1) or moves only from evaluation 5, after the 1 mV group (2).
.if (stuck_b == 1)
VDECB decb 0 0
.elseif (stuck_b == 2)
VDECB decb 0 pulse(0 {vdd} {tevaluate(5) + 0.5n} 100p 100p {tclk - 100p} {2*tclk})
.else
VDECB decb 0 pulse(0 {vdd} {tevaluate(0) + 0.5n} 100p 100p {tclk - 100p} {2*tclk})
.endif
.if (stuck_a == 2)
VDECA deca 0 pulse(0 {vdd} {tevaluate(5) + 0.5n} 100p 100p {tclk - 100p} {2*tclk})
.else
VDECA deca 0 pulse(0 {vdd} {tevaluate(0) + 0.5n} 100p 100p {tclk - 100p} {2*tclk})
.endif

* comparator stand-in, O1 ramps at 10 mV/ns and 5 mV/ns
.subckt core
VO1P o1p 0 pwl(0 0 200n 2)
VO1N o1n 0 pwl(0 0.2 200n 1.2)
.ends
.subckt standin
.if (single_stop == 1)
VSTOP stop 0 pwl(0 0 {tevaluate(0) + 1n} 0 {tevaluate(0) + 1.1n} {vdd} {tevaluate(0) + 2.1n} {vdd}
+ {tevaluate(0) + 2.2n} 0)
.else
VSTOP stop 0 pulse(0 {vdd} {tevaluate(0) + 1n} 100p 100p 1n {tclk})
.endif
xcore core
.ends
xdut standin
