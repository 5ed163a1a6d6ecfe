switch measurement, plate never sampled apart and a stress table naming a missing node

* expect ron_spread_ohm 60 0.1
* expect_absent droop_high_lsb
* expect_absent droop_low_lsb
* expect_absent droop_lsb
* expect_said the plate was not sampled at both ends of the range
* expect_absent stress_v
* expect_absent stress_over_vdd
* expect_absent hold_stress_v
* expect_said stress table entries were malformed or named missing nodes

.param levels=5 r0=100 r1=50 i_test=100u droop_high=10m droop_low=5m gate2=1.7
.include common/switch_signals.spice
vflat flat 0 0.3

.control
set num_threads=1
set stress_table = ( n drain1 gate1 drain1 vss n drain2 gate_missing drain2 vss )
tran 0.1n 140n
tran 0.5n 210n
* the plate is replaced by a flat level before the measurement reads it
setplot tran1
let v(step_top) = v(flat)
setplot tran2
.endc

.include ../../benches/measure/switch.ctl

.end
