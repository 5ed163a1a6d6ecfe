wimsar ten conversions across full scale with the SAR logic in d_cosim

* includes
.include $ROOT/cells/sar_adc.spice
.include $ROOT/cells/dac_side.spice
.include $ROOT/build/xschem/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period, 120 MHz
.param tclk={1/120e6}
* clock and reset edges
.param tedge=100p
* one LSB, 2.4 V differential full scale over 256 codes
.param lsb={2*vref/256}
* input common mode
.param vcm={vref/2}
* input source impedance
.param rsource=100
* reference source impedance
.param rref=2
* input ramp between conversions
.param tramp=1n
* differential input at the centre of a code
.func vid(code) {(code - 127.5)*lsb}
* input step m, half a cycle after the DONE edge of conversion m
.func tstep(m) {(14.5 + 12*m)*tclk}

* sources
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref {rref}

vclock clock_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
xclockdriver clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* Reset is released on a falling edge so that it never races the rising edge at the synchronizer.
vreset reset_source 0 pwl(0 0 {1.5*tclk} 0 {1.5*tclk + tedge} {vdd})
xresetdriver reset_source 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_1

vinputp inp_source 0 pwl(0 {vcm + vid(6)/2}
+ {tstep(0)} {vcm + vid(6)/2}   {tstep(0) + tramp} {vcm + vid(33)/2}
+ {tstep(1)} {vcm + vid(33)/2}  {tstep(1) + tramp} {vcm + vid(60)/2}
+ {tstep(2)} {vcm + vid(60)/2}  {tstep(2) + tramp} {vcm + vid(87)/2}
+ {tstep(3)} {vcm + vid(87)/2}  {tstep(3) + tramp} {vcm + vid(114)/2}
+ {tstep(4)} {vcm + vid(114)/2} {tstep(4) + tramp} {vcm + vid(141)/2}
+ {tstep(5)} {vcm + vid(141)/2} {tstep(5) + tramp} {vcm + vid(168)/2}
+ {tstep(6)} {vcm + vid(168)/2} {tstep(6) + tramp} {vcm + vid(195)/2}
+ {tstep(7)} {vcm + vid(195)/2} {tstep(7) + tramp} {vcm + vid(222)/2}
+ {tstep(8)} {vcm + vid(222)/2} {tstep(8) + tramp} {vcm + vid(249)/2})
vinputn inn_source 0 pwl(0 {vcm - vid(6)/2}
+ {tstep(0)} {vcm - vid(6)/2}   {tstep(0) + tramp} {vcm - vid(33)/2}
+ {tstep(1)} {vcm - vid(33)/2}  {tstep(1) + tramp} {vcm - vid(60)/2}
+ {tstep(2)} {vcm - vid(60)/2}  {tstep(2) + tramp} {vcm - vid(87)/2}
+ {tstep(3)} {vcm - vid(87)/2}  {tstep(3) + tramp} {vcm - vid(114)/2}
+ {tstep(4)} {vcm - vid(114)/2} {tstep(4) + tramp} {vcm - vid(141)/2}
+ {tstep(5)} {vcm - vid(141)/2} {tstep(5) + tramp} {vcm - vid(168)/2}
+ {tstep(6)} {vcm - vid(168)/2} {tstep(6) + tramp} {vcm - vid(195)/2}
+ {tstep(7)} {vcm - vid(195)/2} {tstep(7) + tramp} {vcm - vid(222)/2}
+ {tstep(8)} {vcm - vid(222)/2} {tstep(8) + tramp} {vcm - vid(249)/2})
rinputp inp_source vinp {rsource}
rinputn inn_source vinn {rsource}

* device under test
xadc vinp vinn clk rst_n data7 data6 data5 data4 data3 data2 data1 data0 done vdd 0 vref sar_adc

* output loads
xload7 data7 0 0 vdd_bench vdd_bench load7 sky130_fd_sc_hd__inv_1
xload6 data6 0 0 vdd_bench vdd_bench load6 sky130_fd_sc_hd__inv_1
xload5 data5 0 0 vdd_bench vdd_bench load5 sky130_fd_sc_hd__inv_1
xload4 data4 0 0 vdd_bench vdd_bench load4 sky130_fd_sc_hd__inv_1
xload3 data3 0 0 vdd_bench vdd_bench load3 sky130_fd_sc_hd__inv_1
xload2 data2 0 0 vdd_bench vdd_bench load2 sky130_fd_sc_hd__inv_1
xload1 data1 0 0 vdd_bench vdd_bench load1 sky130_fd_sc_hd__inv_1
xload0 data0 0 0 vdd_bench vdd_bench load0 sky130_fd_sc_hd__inv_1
xloaddone done 0 0 vdd_bench vdd_bench loaddone sky130_fd_sc_hd__inv_1

* saved nodes
.save v(vdd) v(vref_source) v(vref) v(inp_source) v(inn_source) v(clk) v(done)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xadc.sample) v(xadc.clkc) v(xadc.dp6) v(xadc.dn6)

* control
.control
set num_threads=1
tran 50p 1030n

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
  echo "conversion $&index code $&code ideal $&ideal error $&error"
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

if failures gt 0
  echo "$&failures measurements failed, so no figure is printed"
else
  echo "worst_error_lsb = $&worst"
  echo "dac_delay_ns = $&dac_delay"
  echo "vref_droop_lsb = $&droop_lsb"
end
.endc

.end
