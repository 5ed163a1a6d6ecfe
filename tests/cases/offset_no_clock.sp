offset case: the clock never rises, so the latch never leaves reset

* expect_absent offset_mv
* expect_absent offset_driven_mv
* expect_said 14 decision readings failed, so no offset is printed
.param floating_trip=3.2m driven_trip=-1.5m
.include common/floating_standin.spice

* clock held low
.param clock_level=0
.control
set num_threads=1
set driven = 1
.endc

.include ../../benches/measure/floating_offset.ctl
.end
