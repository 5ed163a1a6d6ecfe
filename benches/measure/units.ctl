* charge into each held top plate at its group's bottom-plate step, over the step

.csparam tfirst={tfirst}
.csparam tgap={tgap}
.csparam vstep={vstep}
.control
set failures = 0
set p_list = ( )
set n_list = ( )

foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let tstart = tfirst + $step*tgap - 2e-9
  let tstop = tstart + tgap - 1e-9
  let charge_p = 0
  let charge_n = 0
  meas tran charge_p integ i(vtopp) from=$&tstart to=$&tstop
  meas tran charge_n integ i(vtopn) from=$&tstart to=$&tstop

* The stepped side must take the charge and the other side must see none.
  if $step lt 7
    let own = charge_p/vstep
    let other = charge_n/vstep
    set p_list = ( $p_list $&own )
  else
    let own = charge_n/vstep
    let other = charge_p/vstep
    set n_list = ( $n_list $&own )
  end
  let bad = (own lt 1e-15) or (abs(other) gt 0.01*own)
  let failures = $failures + bad
  set failures = "$&failures"
end

if $failures gt 0
  echo "$failures group steps moved no charge, or moved it on the wrong side, so no group is printed"
else
  foreach value $p_list
    let group_ff = 1e15*$value
    echo "group_p_ff = $&group_ff"
  end
  foreach value $n_list
    let group_ff = 1e15*$value
    echo "group_n_ff = $&group_ff"
  end
end
.endc
