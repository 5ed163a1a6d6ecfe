* track bench measurement: SNDR of the held difference, read 1 ns after each hold edge

.csparam sample_count={samples}
.csparam tone_bin=31

.control
let failures = 0
let half = 0.5*v(vdd)[0]
let held = vector(sample_count)
let difference = v(topp) - v(topn)
let index = 0
repeat $&sample_count
  let number = index + 1
  let hold_edge = -1
  let top_difference = -1e3
  meas tran hold_edge when v(sample)=half fall=$&number
  if hold_edge lt 0
    let failures = failures + 1
  else
    let t_read = hold_edge + 1n
    meas tran top_difference find difference at=$&t_read
    if top_difference lt -10
      let failures = failures + 1
    end
  end
  let held[index] = top_difference
  let index = index + 1
end

* signal at the tone's bin, the rest is noise and distortion
* The tone is coherent with the sampling, so its projection onto the bin is exact.
let phase = 2*pi*tone_bin*vector(sample_count)/sample_count
let ac = held - mean(held)
let in_phase = 2*mean(ac*cos(phase))
let quadrature = 2*mean(ac*sin(phase))
let signal_power = (in_phase^2 + quadrature^2)/2
let total_power = mean(ac^2)
let rest_power = total_power - signal_power
* A flat or missing tone would give a figure from rounding alone.
if signal_power le 1e-6 or rest_power le 0
  let failures = failures + 1
end

if failures gt 0
  echo "$&failures hold edges or readings failed, or no tone was held, so no SNDR is printed"
else
  let sndr = 10*log10(signal_power/rest_power)
  let amplitude_mv = sqrt(2*signal_power)*1e3
  echo "held_amplitude_mv = $&amplitude_mv"
  echo "sndr_db = $&sndr"
end
.endc
