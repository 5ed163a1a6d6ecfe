offset bench: comparator trip point on floating plates, and with the switch closed

* parameters
* differential input in volts for the evaluation on floating plates, then after the second track start,
* each set by its own search
.param vid=0 vdriven=0

* fixture
.include $ROOT/benches/fixtures/floating.spice

* second track start once the first evaluation has ended, driven decision two cycles later
.param tretrack={teval + tclk/2 + tedge}

* inputs, changed from the floating search's value to the driven search's at the second track start
VIP srcp 0 pwl(0 {vcm + vid/2} {tretrack} {vcm + vid/2} {tretrack + tedge} {vcm + vdriven/2})
VIN srcn 0 pwl(0 {vcm - vid/2} {tretrack} {vcm - vid/2} {tretrack + tedge} {vcm - vdriven/2})

* saved nodes
.save v(dec) v(xdut.outp) v(xdut.outn)

* control
.control
set num_threads=1
option klu
set driven = 1
.endc

.include $ROOT/benches/measure/floating_offset.ctl
.end
