decision case: the floating rising decision comes 4.5 ns after the edge, after the evaluation phase

* expect offset_mv 3.2 0.02
* expect_absent decision_ns
* expect_said 1 decision measurements failed or came after the evaluation phase, so no decision figure is printed

.param floating_trip=3.2m driven_trip=-1.5m tail_low=0
.param tup=4.5n tdown=0.6n tupd=0.25n tdownd=0.5n
.include common/decision_standin.spice

.control
set num_threads=1
set driven = 1
.endc

.include ../../benches/measure/decision.ctl
.end
