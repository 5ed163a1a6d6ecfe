wimsar power at 10 MS/s over four whole conversions

* fixture
.include $ROOT/benches/fixtures/converter.spice

* inputs
* The first conversion only settles the circuit. The four counted ones sit at code centres a quarter
* of full scale apart, which stands in for a uniform input.
vinputp inp_source 0 pwl(0 {vcm + vid(128)/2}
+ {tstep(0)} {vcm + vid(128)/2} {tstep(0) + tramp} {vcm + vid(32)/2}
+ {tstep(1)} {vcm + vid(32)/2}  {tstep(1) + tramp} {vcm + vid(160)/2}
+ {tstep(2)} {vcm + vid(160)/2} {tstep(2) + tramp} {vcm + vid(96)/2}
+ {tstep(3)} {vcm + vid(96)/2}  {tstep(3) + tramp} {vcm + vid(224)/2})
vinputn inn_source 0 pwl(0 {vcm - vid(128)/2}
+ {tstep(0)} {vcm - vid(128)/2} {tstep(0) + tramp} {vcm - vid(32)/2}
+ {tstep(1)} {vcm - vid(32)/2}  {tstep(1) + tramp} {vcm - vid(160)/2}
+ {tstep(2)} {vcm - vid(160)/2} {tstep(2) + tramp} {vcm - vid(96)/2}
+ {tstep(3)} {vcm - vid(96)/2}  {tstep(3) + tramp} {vcm - vid(224)/2})

* saved nodes
.save v(vdd) v(vref) i(vsupply) i(vreference) v(xadc.sample)

* control
.control
set num_threads=1
tran 50p 605n
.endc

.include $ROOT/benches/measure/power.ctl

.end
