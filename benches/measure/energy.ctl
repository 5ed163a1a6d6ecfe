* energy per decision of each input group over the held-open variant's, and the O1 common mode at cut-off

.csparam tclk={tclk}
.csparam teval={teval}
.csparam vsup={vdd}
.control
let half = 0.5*vsup
set failures = 0

* Evaluation k starts at teval + k tclk. A group's window runs over four whole cycles, from 1 ns before its
* first evaluation to 1 ns before the one after its last, so that it holds each decision and the reset that
* follows it. Each decision must move the comparator's DEC. Both variants take the same inputs, which lie about
* the comparator's own trip, so the held-open variant's DEC must move in the 200 and 20 mV groups only.
let worst = -1
set worst_group = none
let count = 0
foreach group small medium large
  let first = 1 + 5*count
  let count = count + 1
  let tstart = teval + first*tclk - 1e-9
  let tend = tstart + 4*tclk

* supply charge of each comparator
  let qa = 0
  let qb = 0
  meas tran qa integ i(VDDA) from=$&tstart to=$&tend
  meas tran qb integ i(VDDB) from=$&tstart to=$&tend
  let ea = -qa*vsup/4
  let eb = -qb*vsup/4

* DEC crossings in the window
  set names = ( deca decb )
  if first eq 1
    set names = ( deca )
  end
  foreach name $names
* The search stops at the last crossing of the whole run, so that no measurement runs past it.
    let last = -1
    meas tran last when v($name)=half cross=LAST
    let moves = 0
    let from = tstart
    while from lt last
      let crossing = -1
      meas tran crossing when v($name)=half cross=1 td=$&from
      if crossing gt from and crossing lt tend
        let moves = moves + 1
        let from = crossing + 1p
      else
        let from = last
      end
    end
    if moves ne 4
      echo "$name moved $&moves times in the $group group instead of 4"
      let level = $failures + 1
      set failures = "$&level"
    end
  end

  if ea gt 0 and eb gt 0
    let ratio = ea/eb
    echo "energy_ratio_$group = $&ratio"
    if ratio gt worst
      let worst = ratio
      let worst_a = ea
      let worst_b = eb
      set worst_group = $group
    end
  else
    echo "no supply charge in the $group group"
    let level = $failures + 1
    set failures = "$&level"
  end
end

if $failures gt 0
  echo "$failures energy readings failed, so no energy is printed"
else
  let comparator_fj = worst_a*1e15
  let open_fj = worst_b*1e15
  echo "worst group: $worst_group"
  echo "comparator_fj = $&comparator_fj"
  echo "open_fj = $&open_fj"
  echo "energy_ratio = $&worst"
end

* O1 common mode at the cut-off of evaluation 1, the first of the 1 mV group
let tcut = -1
let o1p = -1e3
let o1n = -1e3
let from = teval + tclk
meas tran tcut when v(xdut.stop)=$&half rise=1 td=$&from
meas tran o1p find v(xdut.xcore.o1p) at=$&tcut
meas tran o1n find v(xdut.xcore.o1n) at=$&tcut

if tcut gt 0 and o1p gt -100 and o1n gt -100
  let o1_cm_stop_v = 0.5*(o1p + o1n)
  echo "o1_cm_stop_v = $&o1_cm_stop_v"
else
  echo "no cut-off in evaluation 1, so no O1 common mode is printed"
end
.endc
