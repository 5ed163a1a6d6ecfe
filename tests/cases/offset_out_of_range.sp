offset case: floating trip point outside the search range, driven one inside

* expect_absent offset_mv
* expect offset_driven_mv -1.5 0.02
* expect_said offset search failed: no flip between -0.06 and 0.06 V
.param floating_trip=80m driven_trip=-1.5m
.include common/floating_standin.spice

.control
set num_threads=1
set driven = 1
.endc

.include ../../benches/measure/floating_offset.ctl
.end
