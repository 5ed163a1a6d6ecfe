* integration time from the transient, then .noise up to 1/(2 T_int)

.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
let half = 0.5*vsup
let tend = tfirst + 0.5*tclk
tran 10p $&tend

* integration time from tail on to STOP
let ton = -1
let tcut = -1
let o1p = -1e3
let o1n = -1e3
meas tran ton when v(xt.xcore.tailg)=$&half fall=1
meas tran tcut when v(xt.stop)=$&half rise=1
meas tran o1p find v(xt.xcore.o1p) at=$&tcut
meas tran o1n find v(xt.xcore.o1n) at=$&tcut
let ok = (ton gt 0) and (tcut gt ton) and (o1p gt -100) and (o1n gt -100)

if ok
  let tint = tcut - ton
  let fmax = 0.5/tint
  let fstart = fmax/1e6
  set fstart = "$&fstart"
  let hold = 0.25*(o1p + o1n)
  set fmax = "$&fmax"
  set hold = "$&hold"
  let tint_ns = tint*1e9
  echo "tint_ns = $&tint_ns"
  echo "o1_hold_v = $&hold"

  alter @VHP[dc] = $hold
  alter @VHN[dc] = $hold

* .save limits the transient only
* The sweep starts six decades below fmax so that its last point is fmax itself.
  delete all
  noise v(out) VIP dec 20 $fstart $fmax
  setplot noise2
  let noise_mv_rms = 1000*inoise_total
  echo "noise_mv_rms = $&noise_mv_rms"
else
  echo "no integration window from tail on to STOP, so no noise is printed"
end
.endc
