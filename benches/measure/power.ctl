* power bench measurement

.control
let half = 0.5*v(vdd)[0]
let failures = 0

* window from the second conversion's SAMPLE rise to the sixth's, four whole conversions
let start = -1
let stop = -1
meas tran start when v(xadc.sample)=half rise=2
meas tran stop when v(xadc.sample)=half rise=6
if start lt 0 or stop lt start
  let failures = failures + 1
end
let conversions = 4

let supply_power = -v(vdd)*i(vsupply)
let reference_power = -v(vref)*i(vreference)
let supply_energy = -1
let reference_energy = -1
meas tran supply_energy integ supply_power from=$&start to=$&stop
meas tran reference_energy integ reference_power from=$&start to=$&stop
* Count a source that delivers no energy as failed, because a flat current means a dead or
* unrecorded supply.
if supply_energy le 0 or reference_energy le 0
  let failures = failures + 1
end

let window = stop - start
let vdd_power = supply_energy/window/1u
let analog_power = (supply_energy + reference_energy)/window/1u
let vref_energy = reference_energy/conversions/1p

if failures gt 0
  echo "$&failures measurements failed, so no figure is printed"
else
  echo "analog_power_uw = $&analog_power"
  echo "vdd_power_uw = $&vdd_power"
  echo "vref_energy_pj = $&vref_energy"
end
.endc
