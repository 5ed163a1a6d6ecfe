* offset searches, then decision times 1 mV beyond each trip point

.include floating_offset.ctl

.control
let level = vsup
set supply = "$&level"
let level = 0.5*vsup
set half = "$&level"
let level = 0.1*vsup
set low = "$&level"
let level = 0.9*vsup
set high = "$&level"
let level = teval + 2.5*tclk + 0.1e-9
set tend = "$&level"
let level = 0.5*tclk
set phase = "$&level"

if $searched
  set failures = 0
  set driven_failures = 0
  if $driven_searched
    set driven_base = "$driven_trip"
  else
    set driven_base = 0
  end

* rising decision on floating plates from a low latch, then a falling driven one after a high decision
  alterparam decstart = 0
  let level = $trip*1e-3 + 0.001
  alterparam vid = $&level
  let level = $driven_base*1e-3 - 0.001
  alterparam vdriven = $&level
  alterparam prior = 0.006
  reset
  tran 200p $tend

  let clock_edge = -1
  let start = -1e3
  let settled = -1
  let tail_on = -1
  meas tran clock_edge when v(clkc)=$half rise=1
  meas tran start find v(dec) at=$&clock_edge
  meas tran settled when v(dec)=$half rise=1 from=$&clock_edge
  meas tran tail_on when v(xdut.xcore.tailg)=$low fall=1 from=$&clock_edge
* The tail must switch on in that evaluation. Device probes are left out because the drawn core's
* devices are renumbered in its extraction.
  let bad = (clock_edge lt 0) + (start lt -10) + (start gt $low) + (settled lt clock_edge)
  let bad = bad + (settled gt clock_edge + $phase) + (tail_on lt clock_edge) + (tail_on gt settled)
  let level = $failures + bad
  set failures = "$&level"
  let level = (settled - clock_edge)*1e9
  set rise_ns = "$&level"

  let clock_edge = -1
  let start = -1e3
  let settled = -1
  meas tran clock_edge when v(clkc)=$half rise=3
  meas tran start find v(dec) at=$&clock_edge
  meas tran settled when v(dec)=$half fall=1 from=$&clock_edge
  let bad = (clock_edge lt 0) + (start lt $high) + (settled lt clock_edge) + (settled gt clock_edge + $phase)
  let level = $driven_failures + bad
  set driven_failures = "$&level"
  let level = (settled - clock_edge)*1e9
  set driven_fall_ns = "$&level"

* falling decision on floating plates from a high latch, then a rising driven one after a low decision
  alterparam decstart = $supply
  let level = $trip*1e-3 - 0.001
  alterparam vid = $&level
  let level = $driven_base*1e-3 + 0.001
  alterparam vdriven = $&level
  alterparam prior = -0.006
  reset
  tran 200p $tend

  let clock_edge = -1
  let start = -1e3
  let settled = -1
  let tail_on = -1
  meas tran clock_edge when v(clkc)=$half rise=1
  meas tran start find v(dec) at=$&clock_edge
  meas tran settled when v(dec)=$half fall=1 from=$&clock_edge
  meas tran tail_on when v(xdut.xcore.tailg)=$low fall=1 from=$&clock_edge
  let bad = (clock_edge lt 0) + (start lt $high) + (settled lt clock_edge)
  let bad = bad + (settled gt clock_edge + $phase) + (tail_on lt clock_edge) + (tail_on gt settled)
  let level = $failures + bad
  set failures = "$&level"
  let level = (settled - clock_edge)*1e9
  set fall_ns = "$&level"

  let clock_edge = -1
  let start = -1e3
  let settled = -1
  meas tran clock_edge when v(clkc)=$half rise=3
  meas tran start find v(dec) at=$&clock_edge
  meas tran settled when v(dec)=$half rise=1 from=$&clock_edge
  let bad = (clock_edge lt 0) + (start lt -10) + (start gt $low) + (settled lt clock_edge)
  let bad = bad + (settled gt clock_edge + $phase)
  let level = $driven_failures + bad
  set driven_failures = "$&level"
  let level = (settled - clock_edge)*1e9
  set driven_rise_ns = "$&level"

  if $failures gt 0
    echo "$failures decision measurements failed or came after the evaluation phase, so no decision figure is printed"
  else
    echo "decision_ns = $rise_ns"
    echo "decision_ns = $fall_ns"
  end
  if $driven_searched
    if $driven_failures gt 0
      echo "$driven_failures driven decision measurements failed, so no driven decision figure is printed"
    else
      echo "decision_driven_ns = $driven_fall_ns"
      echo "decision_driven_ns = $driven_rise_ns"
    end
  end
end
.endc
