* core bench measurement: decision time of each evaluation and its sign

.control
let half = 0.5*vsup
let failures = 0

* positive input, OUTN falls and OUTP stays high
let tedge = -1
let tfall = -1
let other = -1e3
meas tran tedge when v(clk)=$&half rise=1
meas tran tfall when v(outn)=$&half fall=1 from=$&tedge
let tcheck = tfall + 0.5e-9
meas tran other find v(outp) at=$&tcheck
let failures = failures + (tedge lt 0) + (tfall lt tedge) + (other lt half)
let positive_ns = (tfall - tedge)*1e9

* negative input, OUTP falls and OUTN stays high
let tedge = -1
let tfall = -1
let other = -1e3
meas tran tedge when v(clk)=$&half rise=2
meas tran tfall when v(outp)=$&half fall=1 from=$&tedge
let tcheck = tfall + 0.5e-9
meas tran other find v(outn) at=$&tcheck
let failures = failures + (tedge lt 0) + (tfall lt tedge) + (other lt half)
let negative_ns = (tfall - tedge)*1e9

if failures gt 0
  echo "$&failures core measurements failed or decided the wrong way, so no decision time is printed"
else
  echo "positive_ns = $&positive_ns"
  echo "negative_ns = $&negative_ns"
  echo "decision_ns = $&positive_ns"
  echo "decision_ns = $&negative_ns"
end
.endc
