switch measurement, a pfet whose gate is 1.9 V under its body with no channel, listed last

* expect stress_v 1.9 0.001
* expect stress_over_vdd 1.0556 0.0005
* expect hold_stress_v 1.7 0.001

* Device 3 is a pfet with its well at 1.9 V, channel at 0.1 V and gate at 0 V, so it is off.
.param levels=5 r0=100 r1=50 i_test=100u droop_high=10m droop_low=5m gate2=1.7
.include common/switch_signals.spice
vwell well 0 pwl(0 0 52n 0 52.1n 1.9 55n 1.9 55.1n 0)
vchannel3 channel3 0 0.1

.control
set num_threads=1
set stress_table = ( n drain1 gate1 drain1 vss n drain2 gate2 drain2 vss p channel3 vss channel3 well )
tran 0.1n 140n
tran 0.5n 210n
.endc

.include ../../benches/measure/switch.ctl

.end
