decision bench: time from the clock edge to a settled decision, 1 mV beyond the offset

* includes
.include $ROOT/build/xschem/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period at 120 MHz
.param tclk=8.333n
* evaluation edge of the clock source
.param tfirst=1n
* array capacitance on each input
.param carray=4p
* differential input in volts, set by the search
.param vid=0
* first decision, then the timed decision
.param vida=0 vidb=0
* switch from the search input to the timed pair of decisions
.param timed=0

* sources
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0

* clock with 100 ps edges through a kit buffer
VCK ck 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
XBUF ck vss vss vddx vddx clkc sky130_fd_sc_hd__buf_2

* inputs through 100 ohm onto the array capacitance
* input change in the first reset phase
.param tchg={tfirst+0.75*tclk}
* input before and after that change
.param va={(1-timed)*vid+timed*vida} vb={(1-timed)*vid+timed*vidb}
VIP srcp 0 PWL(0 {vcm+va/2} {tchg} {vcm+va/2} {tchg+100p} {vcm+vb/2})
VIN srcn 0 PWL(0 {vcm-va/2} {tchg} {vcm-va/2} {tchg+100p} {vcm-vb/2})
RP srcp inp 100
RN srcn inn 100
CP inp 0 {carray}
CN inn 0 {carray}

* device under test
XDUT clkc inp inn dec vdd vss comparator

* next stage, a logic input
XLOAD dec vss vss vddx vddx decb sky130_fd_sc_hd__inv_1

* saved nodes
.save v(dec) v(clkc) v(xdut.xcore.tailg) @m.xdut.xcore.xminp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xcore.xminp.msky130_fd_pr__pfet_01v8_lvt[vth]

* control
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
set num_threads=1
option klu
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
  let tend = tfirst + 1.5*tclk
  set tend = "$&tend"

* 1 mV above the trip point after a low decision, then below after a high one
  alterparam timed = 1
  let va = $trip*1e-3 - 0.05
  let vb = $trip*1e-3 + 0.001
  alterparam vida = $&va
  alterparam vidb = $&vb
  reset
  tran 10p $tend
  meas tran tedge when v(clkc)=$&half rise=2
  meas tran tdec when v(dec)=$&half rise=1 from=$&tedge
  let decision_ns = (tdec - tedge)*1e9
  echo "decision_ns = $&decision_ns"

* input pair overdrive 100 ps after the tail gate is fully down
  let low = 0.1*vsup
  meas tran ttail when v(xdut.xcore.tailg)=$&low fall=2
  let tpair = ttail + 0.1e-9
  meas tran vgs find @m.xdut.xcore.xminp.msky130_fd_pr__pfet_01v8_lvt[vgs] at=$&tpair
  meas tran vth find @m.xdut.xcore.xminp.msky130_fd_pr__pfet_01v8_lvt[vth] at=$&tpair
  let pair_overdrive_mv = 1000*(abs(vgs) - abs(vth))
  echo "pair_overdrive_mv = $&pair_overdrive_mv"

  let va = $trip*1e-3 + 0.05
  let vb = $trip*1e-3 - 0.001
  alterparam vida = $&va
  alterparam vidb = $&vb
  reset
  tran 10p $tend
  meas tran tedge when v(clkc)=$&half rise=2
  meas tran tdec when v(dec)=$&half fall=1 from=$&tedge
  let decision_ns = (tdec - tedge)*1e9
  echo "decision_ns = $&decision_ns"
else
  echo "offset search failed: no flip between $lo and $hi V"
end
.endc

.end
