* kick measurement: trip with 96 units grounded on side P and on side N, and the kick that their difference gives

.csparam tclk={tclk}
.csparam teval={teval}
.csparam vsup={vdd}
.control
* A vector made while a transient's plot is current is lost with the next run, so the search state lives in
* the const plot and each trial's plot is dropped once it has been read.
let half = 0.5*vsup
let resolution = 100e-6
let width = 0.016
let grounded_units = 96
let array_units = 127
let tread = teval + 0.5*tclk - 0.2e-9
let tstop = tread + 0.1e-9
let failures = 0
let trip_p = 0
let trip_n = 0

foreach side 1 -1
  alterparam imbalance = $side
  let centre = 0
  let lo = centre - width
  let hi = centre + width
  let seen_high = 0
  let seen_low = 0
  let shifts = 0
  let searching = 1
  while searching
    let x = 0.5*(lo + hi)
    set value = "$&x"
    alterparam residue = $value
    reset
    tran 200p $&tstop
    set run = $curplot
    let after = -1
    let tedge = -1
    meas tran after find v(dec) at=$&tread
    meas tran tedge when v(clkc)=$&half rise=1
    let high = after gt half
    let broken = (after lt -0.5) or (tedge lt 0)
    set high = "$&high"
    set broken = "$&broken"
    setplot const
    destroy $run

    if $broken ne 0
      echo "side $side: no clock edge or DEC at residue $value V"
      let failures = failures + 1
      let searching = 0
    else
      if $high ne 0
        let hi = x
        let seen_high = 1
      else
        let lo = x
        let seen_low = 1
      end
      if hi - lo lt resolution
* A trip beyond the bracket moves it by its own width, twice at most.
        if seen_high eq 0 or seen_low eq 0
          if shifts lt 2
            let shifts = shifts + 1
            let centre = centre + 2*width*((seen_high eq 0) - (seen_low eq 0))
            let lo = centre - width
            let hi = centre + width
          else
            echo "side $side: one decision over three brackets, so no trip point"
            let failures = failures + 1
            let searching = 0
          end
        else
          let searching = 0
        end
      end
    end
  end
  if $side gt 0
    let trip_p = 0.5*(lo + hi)
  else
    let trip_n = 0.5*(lo + hi)
  end
end

if failures gt 0
  echo "$&failures searches failed, so no kick is printed"
else
  let trip_grounded_p_mv = 1e3*trip_p
  let trip_grounded_n_mv = 1e3*trip_n
  let kick_mv = 0.5e3*(trip_p - trip_n)*array_units/grounded_units
  echo "trip_grounded_p_mv = $&trip_grounded_p_mv"
  echo "trip_grounded_n_mv = $&trip_grounded_n_mv"
  echo "kick_mv = $&kick_mv"
end
.endc
