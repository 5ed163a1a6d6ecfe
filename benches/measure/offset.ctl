* offset search on vid: the trip point to 30 uV

.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
let half = 0.5*vsup
let tread = tfirst + 0.5*tclk - 0.2e-9
let tstop = tread + 0.1e-9

* decisions at both ends of the range must differ
set lo = -0.06
set hi = 0.06
alterparam vid = $lo
reset
tran 10p $&tstop
meas tran declo find v(dec) at=$&tread
set declo = "$&declo"
alterparam vid = $hi
reset
tran 10p $&tstop
meas tran dechi find v(dec) at=$&tread
let ok = (dechi gt half) and ($declo lt half)
* The decision measurement reads searched and trip after this search.
set searched = "$&ok"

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
  let offset_mv = 500*($lo + $hi)
  echo "offset_mv = $&offset_mv"
  set trip = "$&offset_mv"
else
  echo "offset search failed: no flip between $lo and $hi V"
end
.endc
