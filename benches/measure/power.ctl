* power bench measurement

.control
let half = 0.5*v(vdd)[0]
let failures = 0

* window from the second conversion's SAMPLE rise to the sixth's, four whole conversions
let start = -1
let stop = -1
meas tran start when v(sample)=half rise=2
meas tran stop when v(sample)=half rise=6
if start lt 0 or stop lt start
  let failures = failures + 1
end
let conversions = 4

* codes of the counted conversions, whose low four bits must all differ
let lows = vector(4)
let index = 2
repeat 4
  let done_rise = -1
  let done_fall = -1
  meas tran done_rise when v(done)=half rise=$&index
  meas tran done_fall when v(done)=half fall=$&index
  if done_rise lt start or done_fall lt done_rise or done_fall gt stop
    let failures = failures + 1
  end
  let tread = 0.5*(done_rise + done_fall)
  let code = 0
  foreach name data7 data6 data5 data4 data3 data2 data1 data0
    let level = -1e3
    meas tran level find v($name) at=$&tread
    if level lt -1
      let failures = failures + 1
    end
    let code = 2*code + (level gt half)
  end
  let lows[index - 2] = code - 16*floor(code/16)
  echo "counted conversion $&index code $&code"
  let index = index + 1
end
let repeats = 0
foreach pair 01 02 03 12 13 23
  let first = floor($pair/10)
  let second = $pair - 10*first
  let repeats = repeats + (lows[first] eq lows[second])
end
if repeats gt 0
  echo "counted codes share their low four bits"
  let failures = failures + 1
end

* energies from VDD, from VREF and into the comparator's supply pin
let supply_power = -v(vdd)*i(vsupply)
let reference_power = -v(vref)*i(vreference)
let comparator_power = v(vdd)*i(xcomparator:vdd)
let supply_energy = -1
let reference_energy = -1
let comparator_energy = -1
meas tran supply_energy integ supply_power from=$&start to=$&stop
meas tran reference_energy integ reference_power from=$&start to=$&stop
meas tran comparator_energy integ comparator_power from=$&start to=$&stop
* Count a source that delivers no energy as failed, because a flat current means a dead or
* unrecorded supply.
if supply_energy le 0 or reference_energy le 0 or comparator_energy le 0
  let failures = failures + 1
end
if comparator_energy ge supply_energy
  let failures = failures + 1
end

let window = stop - start
let vdd_power = supply_energy/window/1u
let vref_power = reference_energy/window/1u
let comparator_share = comparator_energy/window/1u
let analog_power = (supply_energy + reference_energy)/window/1u
let vref_energy = reference_energy/conversions/1p
let comparator_decision = comparator_energy/(8*conversions)/1f

if failures gt 0
  echo "$&failures measurements failed, so no figure is printed"
else
  echo "analog_power_uw = $&analog_power"
  echo "vdd_power_uw = $&vdd_power"
  echo "vref_power_uw = $&vref_power"
  echo "comparator_power_uw = $&comparator_share"
  echo "vref_energy_pj = $&vref_energy"
  echo "comparator_energy_fj = $&comparator_decision"
end
.endc
