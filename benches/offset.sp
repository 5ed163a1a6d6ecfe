offset bench: comparator trip point by binary search

* parameters
* differential input in volts, set by the search
.param vid=0

* fixture
.include $ROOT/benches/fixtures/comparator.spice

* inputs
VIP srcp 0 {vcm+vid/2}
VIN srcn 0 {vcm-vid/2}

* saved nodes
.save v(dec)

* control
.control
set num_threads=1
option klu
.endc

.include $ROOT/benches/measure/offset.ctl
.end
