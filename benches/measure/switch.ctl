* switch bench measurement: on-resistance sweep, then hold droop

.csparam vref_level={vref}

.control

* on-resistance over the input range
dc VSWEEP 0 1.2 0.02
let failures = 0
let current = -i(vdelta)
* A switch that never conducts leaves no current to divide by, so the sweep is only checked.
if vecmin(current) le 0
  let failures = failures + 1
else
  let ron = (v(vin_sweep) - v(top_sweep)) / current
  meas dc ron_max_ohm max ron
  meas dc ron_min_ohm min ron
  let ron_spread_ohm = ron_max_ohm - ron_min_ohm
end
if failures gt 0
  echo "the switch never conducted, so no resistance is printed"
else
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "ron_min_ohm = $&ron_min_ohm"
  echo "ron_spread_ohm = $&ron_spread_ohm"
end

* hold droop from both ends of the range
tran 20p 88n
let failures = 0
meas tran top_a_start find v(top_a) at=13n
meas tran top_a_end find v(top_a) at=88n
meas tran top_b_start find v(top_b) at=13n
meas tran top_b_end find v(top_b) at=88n
* Plates that were never sampled apart hold still and fake a perfect switch.
if top_a_start - top_b_start lt 0.5 * vref_level
  let failures = failures + 1
end
let droop_a_lsb = abs(top_a_end - top_a_start) / 9.375m
let droop_b_lsb = abs(top_b_end - top_b_start) / 9.375m

* Sign-off judges every value printed under a name, so droop_lsb is printed for each end in
* place of the worse one.
if failures gt 0
  echo "the plates were not sampled apart, so no droop is printed"
else
  echo "droop_high_lsb = $&droop_a_lsb"
  echo "droop_low_lsb = $&droop_b_lsb"
  echo "droop_lsb = $&droop_a_lsb"
  echo "droop_lsb = $&droop_b_lsb"
end
.endc
