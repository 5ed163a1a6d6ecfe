* cdac bench measurement: array capacitance and top-plate parasitic of one side

.csparam hold_time={t_hold}
.csparam switch_time={t_switch}
.csparam end_time={t_end}

.control

* charge of the bare array, plates and inputs
let t_start = switch_time - 1n
let t_held = switch_time - 0.5n
let t_tracked = hold_time - 0.5n
meas tran charge integ i(VHOLD) from=$&t_start to=$&end_time
meas tran top_a_held find v(top_a) at=$&t_held
meas tran top_b_held find v(top_b) at=$&t_held
meas tran top_a_switched find v(top_a) at=$&end_time
let top_b_switched = -1e3
meas tran top_b_switched find v(top_b) at=$&end_time
meas tran vin_a_tracked find v(vin_a) at=$&t_tracked
meas tran vin_b_tracked find v(vin_b) at=$&t_tracked
meas tran vref_settled find v(vref) at=$&end_time

* stimulus checks
* Each check guards a division below. A flat array current would also read as no capacitance
* at all, and side A steps by nearly VREF when its drivers switch.
let failures = 0
if abs(charge) lt 0.1p
  let failures = failures + 1
end
if top_a_held - top_a_switched lt 0.5 * vref_settled
  let failures = failures + 1
end
if vin_a_tracked - vin_b_tracked lt 0.5 * vref_settled
  let failures = failures + 1
end
if top_b_switched lt -1
  let failures = failures + 1
end

if failures gt 0
  echo "the array, side A or the inputs did not move as driven, so no figure is printed"
else
  let array_f = abs(charge) / v(vref)[0]
  let total_f = array_f * vref_settled / (top_a_held - top_a_switched)
  let linear_f = total_f - array_f
  let error_a = top_a_held - vin_a_tracked
  let error_b = top_b_held - vin_b_tracked
  let channel_f = total_f * (error_a - error_b) / (vin_a_tracked - vin_b_tracked)
* Side B follows side A's step a little through the comparator's shared nodes, which shrinks the difference
* as a larger parasitic on A would.
  let coupling_f = total_f * (top_b_held - top_b_switched) / (top_a_held - top_a_switched)

  let array_pf = array_f * 1e12
  let linear_parasitic_ff = linear_f * 1e15
  let channel_charge_ff = channel_f * 1e15
  let parasitic_ff = (linear_f + channel_f) * 1e15
  let coupling_ff = coupling_f * 1e15
  let injection_high_mv = error_a * 1e3
  let injection_low_mv = error_b * 1e3
  echo "array_pf = $&array_pf"
  echo "linear_parasitic_ff = $&linear_parasitic_ff"
  echo "channel_charge_ff = $&channel_charge_ff"
  echo "injection_high_mv = $&injection_high_mv"
  echo "injection_low_mv = $&injection_low_mv"
  echo "parasitic_ff = $&parasitic_ff"
  echo "coupling_ff = $&coupling_ff"
end
.endc
