switch measurement, resistance rising with the input, high plate drooping most

* expect ron_max_ohm 160 0.1
* expect ron_min_ohm 100 0.1
* expect ron_spread_ohm 60 0.1
* expect droop_high_lsb 2.9091 0.001
* expect droop_low_lsb 1.4545 0.001
* expect droop_lsb 2.9091 0.001
* expect droop_lsb 1.4545 0.001
* expect stress_v 1.7 0.001
* expect stress_over_vdd 0.9444 0.0005
* expect hold_stress_v 1.7 0.001
* expect hold_stress_over_vdd 0.9444 0.0005

* The gate of device 2 is 0.1 V over its channel, so no channel exists and its 1.7 V to the body counts.
.param levels=5 r0=100 r1=50 i_test=100u droop_high=10m droop_low=5m gate2=1.7
.include common/switch_signals.spice

.control
set num_threads=1
set stress_table = ( n drain1 gate1 drain1 vss n drain2 gate2 drain2 vss )
tran 0.1n 140n
tran 0.5n 210n
.endc

.include ../../benches/measure/switch.ctl

.end
