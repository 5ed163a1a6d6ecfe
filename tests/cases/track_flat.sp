track measurement on top plates that never took the tone

* expect_absent sndr_db
* expect_absent held_amplitude_mv
* expect_said no tone was held

.param samples=64

vdd vdd 0 1.8
vsample sample 0 pulse(0 1.8 75n 0.1n 0.1n 24.9n 100n)
vtopp topp 0 0.6
vtopn topn 0 0.6

.control
set num_threads=1
tran 1n 6.5u
.endc

.include ../../benches/measure/track.ctl

.end
