switch measurement, gate of device 2 0.4 V over its channel, so its gate to body does not count

* expect ron_spread_ohm 60 0.1
* expect stress_v 1.6 0.001
* expect stress_over_vdd 0.8889 0.0005
* expect hold_stress_v 1.7 0.001

.param levels=5 r0=100 r1=50 i_test=100u droop_high=10m droop_low=5m gate2=2.0
.include common/switch_signals.spice

.control
set num_threads=1
set stress_table = ( n drain1 gate1 drain1 vss n drain2 gate2 drain2 vss )
tran 0.1n 140n
tran 0.5n 210n
.endc

.include ../../benches/measure/switch.ctl

.end
