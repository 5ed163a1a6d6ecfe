track measurement with only 40 hold edges in the run

* expect_absent sndr_db
* expect_absent held_amplitude_mv
* expect_said hold edges or readings failed

.param samples=64 f={31/6.4u}

vdd vdd 0 1.8
vsample sample 0 pulse(0 1.8 75n 0.1n 0.1n 24.9n 100n)
btopp topp 0 v=0.6 + 0.5*sin(2*pi*{f}*time)
btopn topn 0 v=0.6 - 0.5*sin(2*pi*{f}*time)

.control
set num_threads=1
tran 1n 4.05u
.endc

.include ../../benches/measure/track.ctl

.end
