ron measurement, resistance rising with the input, from the only analysis

* expect ron_max_ohm 160 0.1
* expect ron_min_ohm 100 0.1
* expect ron_spread_ohm 60 0.1
* expect_said ron at 0.6 V: 130 ohm

.param levels=5 r0=100 r1=50 i_test=100u droop_high=10m droop_low=5m gate2=1.7
.include common/switch_signals.spice

.control
set num_threads=1
tran 0.5n 210n
.endc

.include ../../benches/measure/ron.ctl

.end
