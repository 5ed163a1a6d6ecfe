kick case: stand-in whose trips belong the other way round, so the kick changes sign

* expectations
* expect trip_grounded_p_mv -4 0.1
* expect trip_grounded_n_mv 2 0.1
* expect kick_mv -3.969 0.1

.param trip_p=-4m trip_n=2m
.include common/kick_signals.spice

.save v(dec) v(clkc)

.control
set num_threads=1
.endc

.include ../../benches/measure/kick.ctl
.end
