kick case: stand-in tripping beyond three brackets with side P grounded

* expectations
* expect_absent trip_grounded_p_mv
* expect_absent trip_grounded_n_mv
* expect_absent kick_mv
* expect_said one decision over three brackets

.param trip_p=0.2 trip_n=-4m
.include common/kick_signals.spice

.save v(dec) v(clkc)

.control
set num_threads=1
.endc

.include ../../benches/measure/kick.ctl
.end
