* timer bench measurement: CLK to STOP at Vcm 0.6 and 0.005, and their ratio

.control
let half = 0.5*vsup
let tstop = tfirst + 0.5*tclk
let failures = 0

alterparam vcommon = 0.6
reset
tran 5p $&tstop
let tedge = -1
let tcut = -1
meas tran tedge when v(clk)=$&half rise=1
meas tran tcut when v(stop)=$&half rise=1 from=$&tedge
let failures = failures + (tedge lt 0) + (tcut lt tedge)
let delay = (tcut - tedge)*1e9
set high_ns = "$&delay"

alterparam vcommon = 0.005
reset
tran 5p $&tstop
let tedge = -1
let tcut = -1
meas tran tedge when v(clk)=$&half rise=1
meas tran tcut when v(stop)=$&half rise=1 from=$&tedge
let failures = failures + (tedge lt 0) + (tcut lt tedge)
let delay = (tcut - tedge)*1e9
set low_ns = "$&delay"

if failures gt 0
  echo "$&failures timer measurements failed, so no delay is printed"
else
  let tracking = $low_ns/$high_ns
  echo "delay_high_ns = $high_ns"
  echo "delay_low_ns = $low_ns"
  echo "delay_ns = $high_ns"
  echo "delay_ns = $low_ns"
  echo "tracking = $&tracking"
end
.endc
