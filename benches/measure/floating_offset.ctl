* trip point on floating plates, and with the switch closed when driven is set, to 30 uV

.csparam tclk={tclk}
.csparam teval={teval}
.csparam vsup={vdd}
.control
let level = 0.9*vsup
set reset_level = "$&level"

* first evaluation after the hold edge on floating plates, driven one two cycles after the second track start
let level = teval + 0.5*tclk - 0.2e-9
set tread = "$&level"
let level = teval + 2.5*tclk - 0.2e-9
set tdriven = "$&level"
if $driven
  let level = $tdriven + 0.1e-9
else
  let level = $tread + 0.1e-9
end
set tstop = "$&level"

* ends of the range, then 12 halvings of each interval
* Both searches advance in the same transients. The floating decision comes first after each reset, so
* the driven one cannot move it.
set lo = -0.06
set hi = 0.06
set driven_lo = -0.06
set driven_hi = 0.06
set floating_ok = 1
set driven_ok = $driven
set failures = 0
set trial_index = 0
repeat 14
  if $trial_index eq 0
    set trial = "$lo"
    set driven_trial = "$driven_lo"
  else
    if $trial_index eq 1
      set trial = "$hi"
      set driven_trial = "$driven_hi"
    else
      let level = 0.5*($lo + $hi)
      set trial = "$&level"
      let level = 0.5*($driven_lo + $driven_hi)
      set driven_trial = "$&level"
    end
  end
  alterparam vid = $trial
  alterparam vdriven = $driven_trial
  reset
  tran 200p $tstop

* The latch outputs are read, not DEC, because a decision still under way at the read would leave DEC
* at the level it held before and pull the trip point towards that side. One output must have left
* its reset level, or the comparator did not evaluate.
  let plus = -1e3
  let minus = -1e3
  meas tran plus find v(xdut.outp) at=$tread
  meas tran minus find v(xdut.outn) at=$tread
  let decided = plus - minus
  let bad = (plus lt -10) + (minus lt -10) + ((plus gt $reset_level) and (minus gt $reset_level))
  let driven_decided = 1
  if $driven
    let plus = -1e3
    let minus = -1e3
    meas tran plus find v(xdut.outp) at=$tdriven
    meas tran minus find v(xdut.outn) at=$tdriven
    let driven_decided = plus - minus
    let bad = bad + (plus lt -10) + (minus lt -10) + ((plus gt $reset_level) and (minus gt $reset_level))
  end
  if bad gt 0
    let level = $failures + 1
    set failures = "$&level"
  end

  if $trial_index eq 0
    if decided gt 0
      set floating_ok = 0
    end
    if driven_decided gt 0
      set driven_ok = 0
    end
  else
    if $trial_index eq 1
      if decided lt 0
        set floating_ok = 0
      end
      if driven_decided lt 0
        set driven_ok = 0
      end
    else
      if decided gt 0
        set hi = "$trial"
      else
        set lo = "$trial"
      end
      if driven_decided gt 0
        set driven_hi = "$driven_trial"
      else
        set driven_lo = "$driven_trial"
      end
    end
  end
  let level = $trial_index + 1
  set trial_index = "$&level"
end

* The decision measurement reads searched, trip, driven_searched and driven_trip.
set searched = 0
set driven_searched = 0
if $failures gt 0
  echo "$failures decision readings failed, so no offset is printed"
else
  if $floating_ok
    let level = 500*($lo + $hi)
    echo "offset_mv = $&level"
    set trip = "$&level"
    set searched = 1
  else
    echo "offset search failed: no flip between -0.06 and 0.06 V"
  end
  if $driven_ok
    let level = 500*($driven_lo + $driven_hi)
    echo "offset_driven_mv = $&level"
    set driven_trip = "$&level"
    set driven_searched = 1
  else
    if $driven
      echo "driven offset search failed: no flip between -0.06 and 0.06 V"
    end
  end
end
.endc
