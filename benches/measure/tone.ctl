* tone chunk measurement: eight codes, each beside the input at its hold edge

.control
let half = 0.5*v(vdd)[0]
let input = v(inp_source) - v(inn_source)
let lsb = 2*v(vref_source)[0]/256
let failures = 0
let worst = 0

let index = 1
repeat 8
* conversion j of a chunk holds at clock edge 15 + 12 j, counted from 0
  let edge = (15 + 12*(index - 1))*tclk
  let hold = -1
  let done_rise = -1
  let done_fall = -1
  meas tran hold when v(xadc.sample)=half fall=$&index
  meas tran done_rise when v(done)=half rise=$&index
  meas tran done_fall when v(done)=half fall=$&index
  if hold lt edge or hold gt edge + 0.5*tclk or done_rise lt hold or done_fall lt done_rise
    let failures = failures + 1
    let index = index + 1
    continue
  end

* code at the middle of the DONE pulse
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
  meas tran vid find input at=$&hold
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
  let hold_ns = hold/1n
  echo "conversion $&index code $&code input_v $&vid hold_ns $&hold_ns"
  let index = index + 1
end

if failures gt 0
  echo "$&failures measurements failed, so the chunk is incomplete"
else
  echo "tone_worst_error_lsb = $&worst"
end
.endc
