energy bench: comparator against its held-open variant, deciding on floating plates

* includes
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/cells/comparator_open.spice
.include $ROOT/benches/fixtures/held_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period, 120 MHz
.param tclk={1/120e6}
* logic, clock and input edges
.param tedge=100p
* first CLK fall, where the warm-up evaluations start
.param tfirst={1n + tclk/2}
* four warm-up evaluations of alternate sign about the trip, then the searched one, evaluation 0
.param teval={tfirst + 4*tclk}
* input source impedance
.param rsource=100
* reference source impedance, the largest that the block allows
.param rref=10
* comparator trip in mV, set once the search has found it
.param trip=0
* input of evaluation 0, which the trip search sets; its floating-plate search also sets vdriven, unused here
.param vid=0 vdriven=0
* inputs of evaluations 1 to 14 about the trip: for each of 1, 20 and 200 mV, four decisions of alternate
* sign, each group after a warm-up of the other sign
* The 1 mV group comes first, right after the search, so that its decisions follow inputs of the same size as
* the search's.
.param d1=-0.001 d2=0.001 d3=-0.001 d4=0.001 d5=0.02 d6=-0.02 d7=0.02 d8=-0.02 d9=0.02
+ d10=0.2 d11=-0.2 d12=0.2 d13=-0.2 d14=0.2
* warm-up input about the trip, and the input of evaluation k from 1 to 14
.param warm=0.001
.func input(k) {trip*1m + d1*(k == 1) + d2*(k == 2) + d3*(k == 3) + d4*(k == 4) + d5*(k == 5) + d6*(k == 6)
+ + d7*(k == 7) + d8*(k == 8) + d9*(k == 9) + d10*(k == 10) + d11*(k == 11) + d12*(k == 12) + d13*(k == 13)
+ + d14*(k == 14)}
* input change at the CLK rise before evaluation k, sampled until just before the CLK fall
.func tchange(k) {teval + (k - 0.5)*tclk}

* options
* The trip search takes steps of up to 200 ps, which need a tighter truncation-error limit, as in the
* floating-plate fixture: without it the trip at Vcm 0.15 V read 3 mV off the one that the energy run met.
.options trtol=0.5

* supplies
* Each comparator has its own supply. Clock gates, switches, buffers and loads run from VDDX.
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0
VREFSRC vref_source 0 {vref}
RREF vref_source vref {rref}

* clock as in the converter: the bench clock through a clkbuf_4, a nor2b_1 gate for each comparator with
* CMP_EN held high, and 10 fF of wire
VCK clock_source 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclk/2 - tedge} {tclk})
XCKDRIVER clock_source vss vss vddx vddx clk sky130_fd_sc_hd__clkbuf_4
XGATEA clk vddx vss vss vddx vddx clkca sky130_fd_sc_hd__nor2b_1
XGATEB clk vddx vss vss vddx vddx clkcb sky130_fd_sc_hd__nor2b_1
CWIREA clkca vss 10f
CWIREB clkcb vss 10f

* SAMPLE and BOOST in every high phase
* The switches track from 0.2 ns after the CLK rise, boosted from 0.7 ns, and open 0.5 ns before the CLK
* fall, so each comparator decides on floating plates.
VSAMPLE sample_source 0 pulse(0 {vdd} 1.2n {tedge} {tedge} {tclk/2 - 0.9n} {tclk})
VBOOST boost_source 0 pulse(0 {vdd} 1.7n {tedge} {tedge} {tclk/2 - 1.4n} {tclk})
RSAMPLE sample_source sample_in 100
RBOOST boost_source boost_in 100
XSAMPLEA sample_in vss vss vddx vddx samplea sky130_fd_sc_hd__buf_2
XSAMPLEB sample_in vss vss vddx vddx sampleb sky130_fd_sc_hd__buf_2
XBOOSTA boost_in vss vss vddx vddx boosta sky130_fd_sc_hd__buf_2
XBOOSTB boost_in vss vss vddx vddx boostb sky130_fd_sc_hd__buf_2
CWIRESAMPLEA samplea vss 30f
CWIRESAMPLEB sampleb vss 30f
CWIREBOOSTA boosta vss 30f
CWIREBOOSTB boostb vss 30f

* inputs through the source impedance, one for each comparator
VIP srcp 0 pwl(0 {vcm + (trip*1m - warm)/2}
+ {tchange(-3)} {vcm + (trip*1m - warm)/2} {tchange(-3) + tedge} {vcm + (trip*1m + warm)/2}
+ {tchange(-2)} {vcm + (trip*1m + warm)/2} {tchange(-2) + tedge} {vcm + (trip*1m - warm)/2}
+ {tchange(-1)} {vcm + (trip*1m - warm)/2} {tchange(-1) + tedge} {vcm + (trip*1m + warm)/2}
+ {tchange(0)} {vcm + (trip*1m + warm)/2} {tchange(0) + tedge} {vcm + (vid)/2}
+ {tchange(1)} {vcm + (vid)/2} {tchange(1) + tedge} {vcm + (input(1))/2}
+ {tchange(2)} {vcm + (input(1))/2} {tchange(2) + tedge} {vcm + (input(2))/2}
+ {tchange(3)} {vcm + (input(2))/2} {tchange(3) + tedge} {vcm + (input(3))/2}
+ {tchange(4)} {vcm + (input(3))/2} {tchange(4) + tedge} {vcm + (input(4))/2}
+ {tchange(5)} {vcm + (input(4))/2} {tchange(5) + tedge} {vcm + (input(5))/2}
+ {tchange(6)} {vcm + (input(5))/2} {tchange(6) + tedge} {vcm + (input(6))/2}
+ {tchange(7)} {vcm + (input(6))/2} {tchange(7) + tedge} {vcm + (input(7))/2}
+ {tchange(8)} {vcm + (input(7))/2} {tchange(8) + tedge} {vcm + (input(8))/2}
+ {tchange(9)} {vcm + (input(8))/2} {tchange(9) + tedge} {vcm + (input(9))/2}
+ {tchange(10)} {vcm + (input(9))/2} {tchange(10) + tedge} {vcm + (input(10))/2}
+ {tchange(11)} {vcm + (input(10))/2} {tchange(11) + tedge} {vcm + (input(11))/2}
+ {tchange(12)} {vcm + (input(11))/2} {tchange(12) + tedge} {vcm + (input(12))/2}
+ {tchange(13)} {vcm + (input(12))/2} {tchange(13) + tedge} {vcm + (input(13))/2}
+ {tchange(14)} {vcm + (input(13))/2} {tchange(14) + tedge} {vcm + (input(14))/2})
VIN srcn 0 pwl(0 {vcm - (trip*1m - warm)/2}
+ {tchange(-3)} {vcm - (trip*1m - warm)/2} {tchange(-3) + tedge} {vcm - (trip*1m + warm)/2}
+ {tchange(-2)} {vcm - (trip*1m + warm)/2} {tchange(-2) + tedge} {vcm - (trip*1m - warm)/2}
+ {tchange(-1)} {vcm - (trip*1m - warm)/2} {tchange(-1) + tedge} {vcm - (trip*1m + warm)/2}
+ {tchange(0)} {vcm - (trip*1m + warm)/2} {tchange(0) + tedge} {vcm - (vid)/2}
+ {tchange(1)} {vcm - (vid)/2} {tchange(1) + tedge} {vcm - (input(1))/2}
+ {tchange(2)} {vcm - (input(1))/2} {tchange(2) + tedge} {vcm - (input(2))/2}
+ {tchange(3)} {vcm - (input(2))/2} {tchange(3) + tedge} {vcm - (input(3))/2}
+ {tchange(4)} {vcm - (input(3))/2} {tchange(4) + tedge} {vcm - (input(4))/2}
+ {tchange(5)} {vcm - (input(4))/2} {tchange(5) + tedge} {vcm - (input(5))/2}
+ {tchange(6)} {vcm - (input(5))/2} {tchange(6) + tedge} {vcm - (input(6))/2}
+ {tchange(7)} {vcm - (input(6))/2} {tchange(7) + tedge} {vcm - (input(7))/2}
+ {tchange(8)} {vcm - (input(7))/2} {tchange(8) + tedge} {vcm - (input(8))/2}
+ {tchange(9)} {vcm - (input(8))/2} {tchange(9) + tedge} {vcm - (input(9))/2}
+ {tchange(10)} {vcm - (input(9))/2} {tchange(10) + tedge} {vcm - (input(10))/2}
+ {tchange(11)} {vcm - (input(10))/2} {tchange(11) + tedge} {vcm - (input(11))/2}
+ {tchange(12)} {vcm - (input(11))/2} {tchange(12) + tedge} {vcm - (input(12))/2}
+ {tchange(13)} {vcm - (input(12))/2} {tchange(13) + tedge} {vcm - (input(13))/2}
+ {tchange(14)} {vcm - (input(13))/2} {tchange(14) + tedge} {vcm - (input(14))/2})
RPA srcp vinpa {rsource}
RNA srcn vinna {rsource}
RPB srcp vinpb {rsource}
RNB srcn vinnb {rsource}

* switches and arrays, one pair for each comparator
XSWITCHPA vinpa inpa samplea boosta vddx vss sample_switch
XSWITCHNA vinna inna samplea boosta vddx vss sample_switch
XSWITCHPB vinpb inpb sampleb boostb vddx vss sample_switch
XSWITCHNB vinnb innb sampleb boostb vddx vss sample_switch
XARRAYPA inpa vref held_array
XARRAYNA inna vref held_array
XARRAYPB inpb vref held_array
XARRAYNB innb vref held_array

* devices under test
XDUT clkca inpa inna deca vdda vss comparator
XOPEN clkcb inpb innb decb vddb vss comparator_open

* next stage, the converter's decision buffer
XLOADA deca vss vss vddx vddx decisiona sky130_fd_sc_hd__buf_1
XLOADB decb vss vss vddx vddx decisionb sky130_fd_sc_hd__buf_1

* saved nodes
.save i(VDDA) i(VDDB) v(deca) v(decb) v(xdut.outp) v(xdut.outn) v(xdut.stop) v(xdut.xcore.o1p)
+ v(xdut.xcore.o1n)

* control
.control
set num_threads=1
option klu
set driven = 0
.endc

* the comparator's trip on floating plates at evaluation 0, after the warm-ups
.include $ROOT/benches/measure/floating_offset.ctl

* evaluations 0 to 14 about that trip, evaluation 0 the 1 mV group's warm-up
.csparam t_energy={teval + 15*tclk}
.control
if $searched
  alterparam trip = $trip
  let level = $trip*1e-3 + 0.001
  alterparam vid = $&level
  reset
  tran 20p $&t_energy
end
.endc

.include $ROOT/benches/measure/energy.ctl
.end
