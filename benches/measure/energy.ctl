* energy per decision over six decisions, and the O1 common mode at cut-off

.control
let half = 0.5*vsup
let tstart = tfirst + tclk - 1e-9
let tend = tfirst + 7*tclk - 1e-9

* supply charge of each comparator
let qa = 0
let qb = 0
meas tran qa integ i(VDDA) from=$&tstart to=$&tend
meas tran qb integ i(VDDB) from=$&tstart to=$&tend
let ea = -qa*vsup/6
let eb = -qb*vsup/6

* a flat supply current carries no switching charge
* Samples outside the window are moved 1 A away, so that vecmax and vecmin see only the window.
let outside = (time lt tstart) or (time gt tend)
let swing_a = vecmax(i(VDDA) - outside) - vecmin(i(VDDA) + outside)
let swing_b = vecmax(i(VDDB) - outside) - vecmin(i(VDDB) + outside)
let mean_a = abs(qa)/(tend - tstart)
let mean_b = abs(qb)/(tend - tstart)

if ea gt 0 and eb gt 0 and swing_a gt mean_a and swing_b gt mean_b
  let energy_ratio = ea/eb
  let comparator_fj = ea*1e15
  let open_fj = eb*1e15
  echo "comparator_fj = $&comparator_fj"
  echo "open_fj = $&open_fj"
  echo "energy_ratio = $&energy_ratio"
else
  echo "no switching charge on a supply, so no energy is printed"
end

* O1 common mode at the first measured cut-off
let tcut = -1
let o1p = -1e3
let o1n = -1e3
meas tran tcut when v(xa.stop)=$&half rise=2
meas tran o1p find v(xa.xcore.o1p) at=$&tcut
meas tran o1n find v(xa.xcore.o1n) at=$&tcut

if tcut gt 0 and o1p gt -100 and o1n gt -100
  let o1_cm_stop_v = 0.5*(o1p + o1n)
  echo "o1_cm_stop_v = $&o1_cm_stop_v"
else
  echo "no second cut-off, so no O1 common mode is printed"
end
.endc
