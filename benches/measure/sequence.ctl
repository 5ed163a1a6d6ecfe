* trip point of each decision k after a high and after a low decision k-1, and the decision times of the search

.csparam tclk={tclk}
.csparam teval={teval}
.csparam vsup={vdd}
.csparam reference={vref}
.control
* A vector made while a transient's plot is current is lost with the next run, so the search state lives in
* the const plot and each trial's plot is dropped once it has been read.
let half = 0.5*vsup
let resolution = 50e-6
let failures = 0
let centre_high = 0
let centre_low = 0
let rows = 0
unset trips_high trips_low table

foreach decision 1 2 3 4 5 6 7 8
  alterparam decision = $decision

* Decision k-1 is the fixture's first evaluation and decision k its second, except for k = 1, where the
* first evaluation is decision 1 itself and the prior is the latch's starting state.
  let edge = 2 - ($decision eq 1)
  let tprior = teval - 0.5e-9
  if $decision gt 1
    let tprior = teval + 0.5*tclk - 0.2e-9
  end
  let tread = teval + (edge - 0.5)*tclk - 0.2e-9
  let tstop = tread + 0.1e-9
  let step = reference/2^($decision - 1)*($decision gt 1)

* Decision k starts from the trip of decision k-1. Decisions 2 and 3 get a wider bracket, because the real
* steps of decisions 1 and 2 differ from their nominal values by several millivolts and decision 2 follows the
* largest kick. The bracket stays within 0.45 of the step, so decision k-1 keeps its sign at both ends.
  let width = 0.012 + 0.018*($decision le 3)
  let narrow = 0.45*step
  if $decision gt 1 and narrow lt width
    let width = narrow
  end

  foreach prior 1 -1
    alterparam prior = $prior
    let far = width
    let centre = centre_low
    if $prior gt 0
      let far = -width
      let centre = centre_high
    end
    let lo = centre - width
    let hi = centre + width
    unset times_x times_ns
    let timed_count = 0
    let seen_high = 0
    let seen_low = 0
    let bisecting = 1
    let searching = 1
    let shifts = 0

* Halving, which must see both decisions, then one trial at the bracket's half-width on the side where
* DEC moves, the largest overdrive of the time table.
    while searching
      let x = 0.5*(lo + hi)
      if bisecting eq 0
        let x = x + far
      end
      set value = "$&x"
      alterparam residue = $value
      reset
      tran 200p $&tstop
      set run = $curplot

* decision k-1 must come out with its intended sign
      let before = -1
      let after = -1
      meas tran before find v(dec) at=$&tprior
      meas tran after find v(dec) at=$&tread
      let wrong = ((before gt half) ne ($prior gt 0)) or (before lt -0.5) or (after lt -0.5)
      let high = after gt half
      set wrong = "$&wrong"
      set high = "$&high"

* time from the clock edge of decision k to DEC, when DEC moved
      set timed = 0
      if $wrong eq 0 and $high ne ($prior gt 0)
        let tedge = -1
        let tdec = -1
        meas tran tedge when v(clkc)=$&half rise=$&edge
        if $prior gt 0
          meas tran tdec when v(dec)=$&half fall=1 from=$&tedge
        else
          meas tran tdec when v(dec)=$&half rise=1 from=$&tedge
        end
        set timed = 1
        if tedge lt 0 or tdec le tedge
          set timed = -1
        else
          let decision_ns = (tdec - tedge)*1e9
          if $?times_x
            set times_x = ( $times_x $value )
            set times_ns = ( $times_ns $&decision_ns )
          else
            set times_x = ( $value )
            set times_ns = ( $&decision_ns )
          end
        end
      end
      setplot const
      destroy $run

* bracket
      let failed = 0
      if $wrong ne 0
        echo "decision $decision after $prior: decision k-1 came out against its sign at residue $value V"
        let failed = 1
      end
      if $timed lt 0
        echo "decision $decision after $prior: no clock edge or DEC edge at residue $value V"
        let failed = 1
      end
      let timed_count = timed_count + ($timed gt 0)
      if bisecting eq 0
        if failed eq 0 and $timed eq 0
          echo "decision $decision after $prior: DEC did not move at the table's largest overdrive"
          let failed = 1
        end
        let searching = 0
      else
        if $high ne 0
          let hi = x
          let seen_high = 1
        else
          let lo = x
          let seen_low = 1
        end
        let bisecting = hi - lo ge resolution
        let searching = failed eq 0

* A trip beyond the bracket moves it by its own width, twice at most.
        if failed eq 0 and bisecting eq 0 and (seen_high eq 0 or seen_low eq 0)
          if shifts lt 2
            let shifts = shifts + 1
            let centre = centre + 2*width*((seen_high eq 0) - (seen_low eq 0))
            let lo = centre - width
            let hi = centre + width
            let bisecting = 1
          else
            echo "decision $decision after $prior: one decision over three brackets, so no trip point"
            let failed = 1
            let searching = 0
          end
        end
      end
      let failures = failures + failed
    end

* trip as a source difference, and each timed trial's distance from it
    let trip = 0.5*(lo + hi)
    let trip_mv = 1e3*($prior*step + trip)
    if $prior gt 0
      let centre_high = trip
      set history = high
      if $?trips_high
        set trips_high = ( $trips_high $&trip_mv )
      else
        set trips_high = ( $&trip_mv )
      end
    else
      let centre_low = trip
      set history = low
      if $?trips_low
        set trips_low = ( $trips_low $&trip_mv )
      else
        set trips_low = ( $&trip_mv )
      end
    end
* A repeat count is read when the control block is parsed, so the loops over lists are while loops.
    let point = 1
    while point le timed_count
      set value = $times_x[$&point]
      set ns = $times_ns[$&point]
      let overdrive_mv = 1e3*abs($value - trip)
      if $?table
        set table = ( $table $decision $history $&overdrive_mv $ns )
      else
        set table = ( $decision $history $&overdrive_mv $ns )
      end
      let rows = rows + 1
      let point = point + 1
    end
  end
end

if failures gt 0
  echo "$&failures searches failed, so no trip point or decision time is printed"
else
  foreach value $trips_high
    echo "trip_after_high_mv = $value"
  end
  foreach value $trips_low
    echo "trip_after_low_mv = $value"
  end
  let point = 1
  while point le 4*rows
    let word = point + 1
    let overdrive = point + 2
    let column = point + 3
    echo "decision $table[$&point] after $table[$&word]: $table[$&overdrive] mV in $table[$&column] ns"
    let point = point + 4
  end
end
.endc
