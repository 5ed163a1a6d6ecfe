wimsar power at 10 MS/s over four whole conversions

* includes
* The converter's body sits at the top of the deck, so that its comparator is a top-level instance whose
* supply pin ngspice can probe.
.include $ROOT/cells/logic_timing.spice
.include $ROOT/cells/sar_adc_body.spice
.include $ROOT/benches/fixtures/converter_bench.spice

* converter pins
vground vss 0 0

* boot capacitors empty at power-up
.ic v(xswitchp.boot_top)=0 v(xswitchp.boot_bottom)=0 v(xswitchn.boot_top)=0 v(xswitchn.boot_bottom)=0

* inputs
* The first conversion only settles the circuit. The four counted ones sit at fractions of a code across the
* range, so that their low bits and the residues of their last decisions differ.
vinputp inp_source 0 pwl(0 {vcm + vid(128)/2}
+ {tstep(0)} {vcm + vid(128)/2}   {tstep(0) + tramp} {vcm + vid(45.3)/2}
+ {tstep(1)} {vcm + vid(45.3)/2}  {tstep(1) + tramp} {vcm + vid(171.1)/2}
+ {tstep(2)} {vcm + vid(171.1)/2} {tstep(2) + tramp} {vcm + vid(118.7)/2}
+ {tstep(3)} {vcm + vid(118.7)/2} {tstep(3) + tramp} {vcm + vid(226.6)/2})
vinputn inn_source 0 pwl(0 {vcm - vid(128)/2}
+ {tstep(0)} {vcm - vid(128)/2}   {tstep(0) + tramp} {vcm - vid(45.3)/2}
+ {tstep(1)} {vcm - vid(45.3)/2}  {tstep(1) + tramp} {vcm - vid(171.1)/2}
+ {tstep(2)} {vcm - vid(171.1)/2} {tstep(2) + tramp} {vcm - vid(118.7)/2}
+ {tstep(3)} {vcm - vid(118.7)/2} {tstep(3) + tramp} {vcm - vid(226.6)/2})

* comparator supply pin, the fifth of its ports
.probe i(xcomparator:5)

* saved nodes
.save v(vdd) v(vref) i(vsupply) i(vreference) v(sample) v(done)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* control
.control
set num_threads=1
tran 50p 605n
.endc

.include $ROOT/benches/measure/power.ctl

.end
