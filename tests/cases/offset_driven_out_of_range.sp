offset case: driven trip point outside the search range, floating one inside

* expect offset_mv 3.2 0.02
* expect_absent offset_driven_mv
* expect_said driven offset search failed: no flip between -0.06 and 0.06 V
.param floating_trip=3.2m driven_trip=-80m
.include common/floating_standin.spice

.control
set num_threads=1
set driven = 1
.endc

.include ../../benches/measure/floating_offset.ctl
.end
