switch measurement, switch that never carries the test current

* expect_absent ron_max_ohm
* expect_absent ron_min_ohm
* expect_absent ron_spread_ohm
* expect_said resistance readings failed
* expect droop_high_lsb 2.9091 0.001
* expect stress_v 1.7 0.001

.param levels=5 r0=100 r1=50 i_test=0 droop_high=10m droop_low=5m gate2=1.7
.include common/switch_signals.spice

.control
set num_threads=1
set stress_table = ( n drain1 gate1 drain1 vss n drain2 gate2 drain2 vss )
tran 0.1n 140n
tran 0.5n 210n
.endc

.include ../../benches/measure/switch.ctl

.end
