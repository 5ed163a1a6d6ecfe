decision case: tail gate stuck high

* expect offset_mv 3.2 0.02
* expect_absent decision_ns
* expect decision_driven_ns 0.5 0.01
* expect decision_driven_ns 0.25 0.01
* expect_said 2 decision measurements failed or came after the evaluation phase, so no decision figure is printed

.param floating_trip=3.2m driven_trip=-1.5m tail_low={vdd}
.param tup=0.35n tdown=0.6n tupd=0.25n tdownd=0.5n
.include common/decision_standin.spice

.control
set num_threads=1
set driven = 1
.endc

.include ../../benches/measure/decision.ctl
.end
