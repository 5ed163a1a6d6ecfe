* trip point of the second decision after a high and after a low first decision, at each common mode

.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
let half = 0.5*vsup
let tfirst_read = tfirst + 0.5*tclk - 0.2e-9
let tread = tfirst + 1.5*tclk - 0.2e-9
let tstop = tread + 0.1e-9
set failures = 0
set high_list = ( )
set low_list = ( )

foreach common 0.6 0.15 0.075 0.005
  alterparam common = $common
  foreach prior 0.05 -0.05
    alterparam prior = $prior

* decisions at both ends of the range must differ, and the first decision must follow the prior input
    set lo = -0.06
    set hi = 0.06
    alterparam vid = $lo
    reset
    tran 10p $&tstop
    meas tran declo find v(dec) at=$&tread
    meas tran first find v(dec) at=$&tfirst_read
    let wrong_first = (first gt half) ne ($prior gt 0)
    set declo = "$&declo"
    set wrong_first = "$&wrong_first"
    alterparam vid = $hi
    reset
    tran 10p $&tstop
    meas tran dechi find v(dec) at=$&tread
    let ok = (dechi gt half) and ($declo lt half) and ($wrong_first eq 0)

* halve the interval 12 times, 30 uV resolution
    if ok
      repeat 12
        let mid = 0.5*($lo + $hi)
        set mid = "$&mid"
        alterparam vid = $mid
        reset
        tran 10p $&tstop
        meas tran decmid find v(dec) at=$&tread
        if decmid gt half
          set hi = "$mid"
        else
          set lo = "$mid"
        end
      end
      let trip_mv = 500*($lo + $hi)
    else
      let trip_mv = 0
      let failures = $failures + 1
      set failures = "$&failures"
    end

    if $prior gt 0
      set high_list = ( $high_list $&trip_mv )
    else
      set low_list = ( $low_list $&trip_mv )
    end
  end
end

if $failures gt 0
  echo "$failures searches found no flip or a wrong first decision, so no trip point is printed"
else
  foreach value $high_list
    echo "after_high_mv = $value"
  end
  foreach value $low_list
    echo "after_low_mv = $value"
  end
end
.endc
