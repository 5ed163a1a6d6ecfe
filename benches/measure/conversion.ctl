* conversion bench measurement

* how long before the capturing CLK edge DEC must settle, from the routed logic
.csparam dec_setup={dec_setup}

.control
let half = 0.5*v(vdd)[0]
let input = v(inp_source) - v(inn_source)
let lsb = 2*v(vref_source)[0]/256
let failures = 0

* codes at the middle of each DONE pulse
let worst = 0
let index = 1
repeat 10
  let done_rise = -1
  let done_fall = -1
  meas tran done_rise when v(done)=half rise=$&index
  meas tran done_fall when v(done)=half fall=$&index
  if done_rise lt 0 or done_fall lt done_rise
    let failures = failures + 1
    let index = index + 1
    continue
  end
  let tread = 0.5*(done_rise + done_fall)
  let code = 0
  foreach name data7 data6 data5 data4 data3 data2 data1 data0
    let level = -1e3
    meas tran level find v($name) at=$&tread
    if level lt -1
      let failures = failures + 1
    end
    let code = 2*code + (level gt half)
  end
  let vid = -1e3
  meas tran vid find input at=$&done_rise
  if vid lt -10
    let failures = failures + 1
  end
  let ideal = floor(vid/lsb) + 128
  let ideal = ideal*(ideal gt 0)
  let ideal = ideal - (ideal - 255)*(ideal gt 255)
  let error = abs(code - ideal)
  if error gt worst
    let worst = error
  end
  echo "conversion $&index code $&code ideal $&ideal error $&error input_v $&vid"
  let index = index + 1
end

* delay from the CLK pin to the MSB driver input
let msb = v(xadc.dp6) + v(xadc.dn6)
let sample_fall = -1
let edge4 = -1
let msb_rise = -1
meas tran sample_fall when v(xadc.sample)=half fall=1
meas tran edge4 when v(clk)=half rise=1 td=$&sample_fall
meas tran msb_rise when msb=half rise=1 td=$&edge4
if sample_fall lt 0 or edge4 lt sample_fall or msb_rise lt edge4
  let failures = failures + 1
end
let dac_delay = (msb_rise - edge4)/1n

* VREF at the start of each evaluation
let droop = 0
let index = 1
repeat 80
  let evaluate = -1
  let level = -1e3
  meas tran evaluate when v(xadc.clkc)=half rise=$&index
  meas tran level find v(vref) at=$&evaluate
  if evaluate lt 0 or level lt -1
    let failures = failures + 1
  end
  let sag = v(vref_source)[0] - level
  if sag gt droop
    let droop = sag
  end
  let index = index + 1
end
let droop_lsb = droop/lsb

* DEC against the CLK edge that takes it, and the clock gate's delay from the CLK fall to CLKC
* An evaluation's DEC arrives at its last crossing, which may come after that edge while the comparator
* resets, so the search runs on to the CLK fall after it or to the next evaluation, whichever is first.
* An evaluation that leaves DEC where it was has no arrival.
let dec_before_edge = 1
let gate = 0
let arrivals = 0
* Searches stop at the last evaluation and at DEC's last crossing, so that no measurement runs past them.
let last_evaluate = -1
let last_crossing = -1
meas tran last_evaluate when v(xadc.clkc)=half rise=LAST
meas tran last_crossing when v(xadc.dec)=half cross=LAST
let index = 1
repeat 80
  let evaluate = -1
  let edge = -1
  let close = -1
  let following = -1
  let next_index = index + 1
  meas tran evaluate when v(xadc.clkc)=half rise=$&index
  meas tran edge when v(clk)=half rise=1 td=$&evaluate
  meas tran close when v(clk)=half fall=1 td=$&edge
  if evaluate lt last_evaluate
    meas tran following when v(xadc.clkc)=half rise=$&next_index
  end
  let released = -1
  meas tran released when v(clk)=half fall=LAST to=$&evaluate
  if released gt 0 and evaluate - released gt gate
    let gate = evaluate - released
  end
  if following gt evaluate and following lt close
    let close = following
  end
  if evaluate lt 0 or released lt 0 or edge lt evaluate or close lt evaluate
    let failures = failures + 1
  else
    let last = -1
    let from = evaluate
    while from lt last_crossing
      let crossing = -1
      meas tran crossing when v(xadc.dec)=half cross=1 td=$&from
      if crossing gt from and crossing lt close
        let last = crossing
        let from = crossing + 1p
      else
        let from = last_crossing
      end
    end
    if last gt 0
      let arrivals = arrivals + 1
      let before = edge - last
      if before lt dec_before_edge
        let dec_before_edge = before
      end
    end
  end
  let index = index + 1
end
if arrivals eq 0
  let failures = failures + 1
end
let clock_gate_ns = gate/1n
let dec_before_edge_ns = dec_before_edge/1n
let dec_setup_margin_ns = (dec_before_edge - dec_setup)/1n

if failures gt 0
  echo "$&failures measurements failed, so no figure is printed"
else
  echo "worst_error_lsb = $&worst"
  echo "dac_delay_ns = $&dac_delay"
  echo "vref_droop_lsb = $&droop_lsb"
  echo "clock_gate_ns = $&clock_gate_ns"
  echo "dec_before_edge_ns = $&dec_before_edge_ns"
  echo "dec_setup_margin_ns = $&dec_setup_margin_ns"
end
.endc
