offset case: stand-in tripping at -3.2 mV on floating plates and at +1.5 mV driven

* expect offset_mv -3.2 0.02
* expect offset_driven_mv 1.5 0.02
.param floating_trip=-3.2m driven_trip=1.5m
.include common/floating_standin.spice

.control
set num_threads=1
set driven = 1
.endc

.include ../../benches/measure/floating_offset.ctl
.end
