kick case: stand-in tripping at +25 mV with side P grounded, beyond the first bracket, and -4 mV with side N grounded

* expectations
* expect trip_grounded_p_mv 25 0.1
* expect trip_grounded_n_mv -4 0.1
* expect kick_mv 19.182 0.1

.param trip_p=25m trip_n=-4m
.include common/kick_signals.spice

.save v(dec) v(clkc)

.control
set num_threads=1
.endc

.include ../../benches/measure/kick.ctl
.end
