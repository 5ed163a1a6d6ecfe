switch measurement, stress table with a word missing and resistance levels short of the range

* expect_absent ron_spread_ohm
* expect_said the levels did not span the range
* expect droop_high_lsb 2.9091 0.001
* expect_absent stress_v
* expect_absent stress_over_vdd
* expect_said stress table entries were malformed

.param levels=3 r0=100 r1=50 i_test=100u droop_high=10m droop_low=5m gate2=1.7
.include common/switch_signals.spice

.control
set num_threads=1
set stress_table = ( n drain1 gate1 drain1 vss n drain2 gate2 drain2 )
tran 0.1n 140n
tran 0.5n 210n
.endc

.include ../../benches/measure/switch.ctl

.end
