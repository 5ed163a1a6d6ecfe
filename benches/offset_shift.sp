offset_shift bench: one mismatch sample's offset at four common modes on floating plates, each shift from 0.6 V

* parameters
* differential input in volts, set by the search
.param vid=0 vdriven=0
* input common mode, stepped by the measurement
.param common=0.6

* fixture
.include $ROOT/benches/fixtures/floating.spice

* inputs
VIP srcp 0 {common + vid/2}
VIN srcn 0 {common - vid/2}

* saved nodes
.save v(dec) v(xdut.outp) v(xdut.outn)

* control
.control
set num_threads=1
option klu
set driven = 0
.endc

.include $ROOT/benches/measure/offset_shift.ctl
.end
