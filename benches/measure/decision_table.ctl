* offset search, then decision time at each overdrive of the table in both directions

.control
let half = 0.5*vsup
.endc

.include offset.ctl

.control
if $searched
  let tend = tfirst + 1.5*tclk
  set tend = "$&tend"
  alterparam timed = 1
  set failures = 0
  set overdrive_list = ( )
  set late = ( )
  set rise_list = ( )
  set fall_list = ( )

* A decision still open when the comparator resets enters the table as one clock period, which the
* model reads as a miss. The largest overdrive must decide in both directions.
  foreach overdrive 0.0001 0.0003 0.001 0.003 0.01 0.03 0.1
* rising decision after a low one
    let va = $trip*1e-3 - 0.05
    let vb = $trip*1e-3 + $overdrive
    alterparam vida = $&va
    alterparam vidb = $&vb
    reset
    tran 10p $tend
    let tedge = -1
    let tdec = -1
    meas tran tedge when v(clkc)=$&half rise=2
    meas tran tdec when v(dec)=$&half rise=1 from=$&tedge
    let failures = $failures + (tedge lt 0)
    set failures = "$&failures"
    let decision_ns = (tdec - tedge)*1e9
    if tdec lt tedge
      let decision_ns = tclk*1e9
      let failures = $failures + ($overdrive gt 0.05)
      set failures = "$&failures"
      set late = ( $late rise:$overdrive )
    end
    set rise_list = ( $rise_list $&decision_ns )

* falling decision after a high one
    let va = $trip*1e-3 + 0.05
    let vb = $trip*1e-3 - $overdrive
    alterparam vida = $&va
    alterparam vidb = $&vb
    reset
    tran 10p $tend
    let tedge = -1
    let tdec = -1
    meas tran tedge when v(clkc)=$&half rise=2
    meas tran tdec when v(dec)=$&half fall=1 from=$&tedge
    let failures = $failures + (tedge lt 0)
    set failures = "$&failures"
    let decision_ns = (tdec - tedge)*1e9
    if tdec lt tedge
      let decision_ns = tclk*1e9
      let failures = $failures + ($overdrive gt 0.05)
      set failures = "$&failures"
      set late = ( $late fall:$overdrive )
    end
    set fall_list = ( $fall_list $&decision_ns )
    let overdrive_mv = 1000*$overdrive
    set overdrive_list = ( $overdrive_list $&overdrive_mv )
  end

  foreach miss $late
    echo "no decision within the evaluation phase ($miss V), entered as one clock period"
  end

  if $failures gt 0
    echo "$failures decision measurements failed, so no table is printed"
  else
    foreach value $overdrive_list
      echo "table_overdrive_mv = $value"
    end
    foreach value $rise_list
      echo "table_rise_ns = $value"
    end
    foreach value $fall_list
      echo "table_fall_ns = $value"
    end
  end
end
.endc
