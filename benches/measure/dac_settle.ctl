* dac_settle bench measurement: top-plate error 3 ns after each MSB edge

.csparam vref_level={vref}
.csparam return_time={t_return}
.csparam end_time={t_end}

.control
let half = 0.5 * v(vdd)[0]
let failures = 0

* MSB edges
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(d6)=$&half rise=1
meas tran t_fall when v(d6)=$&half fall=1
let t_rise_check = t_rise + 3n
let t_fall_check = t_fall + 3n
let t_low_final = return_time - 0.5n
let t_high_final = end_time - 0.5n
if t_rise lt 0 or t_rise_check gt t_low_final or t_fall lt t_low_final or t_fall_check gt t_high_final
  let failures = failures + 1
end

* top plate 3 ns after each edge and at the end of its phase
let top_low_early = -1e3
let top_high_early = -1e3
meas tran top_low_early find v(top) at=$&t_rise_check
meas tran top_low_final find v(top) at=$&t_low_final
meas tran top_high_early find v(top) at=$&t_fall_check
meas tran top_high_final find v(top) at=$&t_high_final

let fall_error_lsb = abs(top_low_early - top_low_final) / 9.375m
let rise_error_lsb = abs(top_high_early - top_high_final) / 9.375m
let step_mv = (top_high_final - top_low_final) * 1e3

* The MSB moves the top plate by about half of VREF. A step below a quarter means it never
* reached the array, and a still top plate would pass any settling limit.
if step_mv lt 250 * vref_level
  let failures = failures + 1
end

if failures gt 0
  echo "the MSB edges or the top-plate step are missing, so no figure is printed"
else
  echo "step_mv = $&step_mv"
  echo "fall_error_lsb = $&fall_error_lsb"
  echo "rise_error_lsb = $&rise_error_lsb"
end
.endc
