track measurement with SAMPLE stuck high, so nothing is ever held

* expect_absent sndr_db
* expect_absent held_amplitude_mv
* expect_said hold edges or readings failed

.param samples=64 f={31/6.4u}

vdd vdd 0 1.8
vsample sample 0 1.8
btopp topp 0 v=0.6 + 0.5*sin(2*pi*{f}*time)
btopn topn 0 v=0.6 - 0.5*sin(2*pi*{f}*time)

.control
set num_threads=1
tran 1n 6.5u
.endc

.include ../../benches/measure/track.ctl

.end
