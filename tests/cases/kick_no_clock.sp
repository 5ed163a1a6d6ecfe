kick case: a comparator clock that never rises, so no trial can be read

* expectations
* expect_absent trip_grounded_p_mv
* expect_absent kick_mv
* expect_said no clock edge or DEC

.param vdd=1.8 tclk=8.333n teval=30n
.param imbalance=1 residue=0
.param trip_p=2m trip_n=-4m

* comparator clock, stuck low
vck clkc 0 0

* stand-in DEC
.param trip={imbalance > 0 ? trip_p : trip_n}
.param now_high={residue > trip}
vdec dec 0 pwl(0 0 {teval + 1n} 0 {teval + 1.01n} {vdd*now_high})

.save v(dec) v(clkc)

.control
set num_threads=1
.endc

.include ../../benches/measure/kick.ctl
.end
