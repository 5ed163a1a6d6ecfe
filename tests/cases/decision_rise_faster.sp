decision case: floating trip +3.2 mV, rising 0.35 ns and falling 0.6 ns; driven trip -1.5 mV, 0.25 and 0.5 ns

* expect offset_mv 3.2 0.02
* expect offset_driven_mv -1.5 0.02
* expect decision_ns 0.35 0.01
* expect decision_ns 0.6 0.01
* expect decision_driven_ns 0.5 0.01
* expect decision_driven_ns 0.25 0.01

.param floating_trip=3.2m driven_trip=-1.5m tail_low=0
.param tup=0.35n tdown=0.6n tupd=0.25n tdownd=0.5n
.include common/decision_standin.spice

.control
set num_threads=1
set driven = 1
.endc

.include ../../benches/measure/decision.ctl
.end
