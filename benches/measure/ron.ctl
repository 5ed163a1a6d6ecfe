* on-resistance, 1 ns before each hold edge, from the current plot

.csparam vref_level={vref}
.csparam first_track={t_track}
.csparam period_length={period}
.csparam sample_length={t_sample}
.csparam level_count={levels}

.control
* A switch that carries no test current leaves nothing to divide by, so it counts as failed.
let failures = 0
let ron_max = 0
let ron_min = 1e9
let ron_low_in = 1e3
let ron_high_in = -1e3
let level = 1
repeat $&level_count
  let t_read = first_track + (level - 1)*period_length + sample_length - 1n
  let vin_read = -1e3
  let top_read = -1e3
  let current_read = 0
  meas tran vin_read find v(ron_in) at=$&t_read
  meas tran top_read find v(ron_top) at=$&t_read
  meas tran current_read find i(vsense) at=$&t_read
  if vin_read lt -10 or top_read lt -10 or current_read le 1u
    let failures = failures + 1
  else
    let ron = (vin_read - top_read)/current_read
    if ron le 0
      let failures = failures + 1
    end
    if ron gt ron_max
      let ron_max = ron
    end
    if ron lt ron_min
      let ron_min = ron
    end
    echo "ron at $&vin_read V: $&ron ohm"
  end
  if level eq 1
    let ron_low_in = vin_read
  end
  let ron_high_in = vin_read
  let level = level + 1
end
* The levels must span most of the input range.
if ron_high_in - ron_low_in lt 0.75*vref_level
  let failures = failures + 1
end
if failures gt 0
  echo "$&failures resistance readings failed or the levels did not span the range, so no resistance is printed"
else
  let ron_spread = ron_max - ron_min
  echo "ron_max_ohm = $&ron_max"
  echo "ron_min_ohm = $&ron_min"
  echo "ron_spread_ohm = $&ron_spread"
end
.endc
