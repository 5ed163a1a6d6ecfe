track measurement on a held tone with a third harmonic 54 dB down

* expect held_amplitude_mv 1000 0.5
* expect sndr_db 53.98 0.05

.param samples=64 f={31/6.4u}

* stand-in switches: a hold edge every 100 ns and the top plates following the tone
vdd vdd 0 1.8
vsample sample 0 pulse(0 1.8 75n 0.1n 0.1n 24.9n 100n)
btopp topp 0 v=0.6 + 0.5*sin(2*pi*{f}*time) + 0.002*sin(2*pi*3*{f}*time)
btopn topn 0 v=0.6 - 0.5*sin(2*pi*{f}*time)

.control
set num_threads=1
tran 1n 6.5u
.endc

.include ../../benches/measure/track.ctl

.end
