* offset search, then decision time 1 mV beyond the trip point

* levels made before any analysis, so that they outlive the search's analyses
.control
let half = 0.5*vsup
let low = 0.1*vsup
.endc

.include offset.ctl

.control
if $searched
  let tend = tfirst + 1.5*tclk
  set tend = "$&tend"

* 1 mV above the trip point after a low decision
  alterparam timed = 1
  let va = $trip*1e-3 - 0.05
  let vb = $trip*1e-3 + 0.001
  alterparam vida = $&va
  alterparam vidb = $&vb
  reset
  tran 10p $tend
  let tedge = -1
  let tdec = -1
  meas tran tedge when v(clkc)=$&half rise=2
  meas tran tdec when v(dec)=$&half rise=1 from=$&tedge
  let decision_ns = (tdec - tedge)*1e9
  set rise_ns = "$&decision_ns"

* the tail must have switched on in that evaluation
* Device probes are left out because the drawn core's devices are renumbered in its extraction.
  let ttail = -1
  meas tran ttail when v(xdut.xcore.tailg)=$&low fall=2
  let failures = (tedge lt 0) + (tdec lt tedge) + (ttail lt tedge)
  set failures = "$&failures"

* 1 mV below the trip point after a high decision
  let va = $trip*1e-3 + 0.05
  let vb = $trip*1e-3 - 0.001
  alterparam vida = $&va
  alterparam vidb = $&vb
  reset
  tran 10p $tend
  let tedge = -1
  let tdec = -1
  meas tran tedge when v(clkc)=$&half rise=2
  meas tran tdec when v(dec)=$&half fall=1 from=$&tedge
  let failures = $failures + (tedge lt 0) + (tdec lt tedge)
  let decision_ns = (tdec - tedge)*1e9
  set fall_ns = "$&decision_ns"

  if failures gt 0
    echo "$&failures decision measurements failed, so no decision figure is printed"
  else
    echo "decision_ns = $rise_ns"
    echo "decision_ns = $fall_ns"
  end
end
.endc
