ron measurement, switch that never carries the test current

* expect_absent ron_max_ohm
* expect_absent ron_min_ohm
* expect_absent ron_spread_ohm
* expect_said resistance readings failed

.param levels=5 r0=100 r1=50 i_test=0 droop_high=10m droop_low=5m gate2=1.7
.include common/switch_signals.spice

.control
set num_threads=1
tran 0.5n 210n
.endc

.include ../../benches/measure/ron.ctl

.end
