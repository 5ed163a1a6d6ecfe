switch measurement, resistance falling with the input, low plate drooping most, worst device listed first

* expect ron_max_ohm 220 0.1
* expect ron_min_ohm 100 0.1
* expect ron_spread_ohm 120 0.1
* expect droop_high_lsb 1.4545 0.001
* expect droop_low_lsb 2.9091 0.001
* expect droop_lsb 1.4545 0.001
* expect droop_lsb 2.9091 0.001
* expect stress_v 1.7 0.001
* expect stress_over_vdd 0.9444 0.0005
* expect hold_stress_v 1.7 0.001
* expect hold_stress_over_vdd 0.9444 0.0005

.param levels=5 r0=220 r1=-100 i_test=100u droop_high=5m droop_low=10m gate2=1.7
.include common/switch_signals.spice

.control
set num_threads=1
set stress_table = ( n drain2 gate2 drain2 vss n drain1 gate1 drain1 vss )
tran 0.1n 140n
tran 0.5n 210n
.endc

.include ../../benches/measure/switch.ctl

.end
