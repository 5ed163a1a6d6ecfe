decision_table bench: decision time against overdrive beyond the offset, for the converter model

* parameters
* differential input in volts, set by the search
.param vid=0
* first decision, then the timed decision
.param vida=0 vidb=0
* switch from the search input to the timed pair of decisions
.param timed=0

* fixture
.include $ROOT/benches/fixtures/comparator.spice

* inputs
* input change in the first reset phase
.param tchg={tfirst+0.75*tclk}
* input before and after that change
.param va={(1-timed)*vid+timed*vida} vb={(1-timed)*vid+timed*vidb}
VIP srcp 0 PWL(0 {vcm+va/2} {tchg} {vcm+va/2} {tchg+100p} {vcm+vb/2})
VIN srcn 0 PWL(0 {vcm-va/2} {tchg} {vcm-va/2} {tchg+100p} {vcm-vb/2})

* saved nodes
.save v(dec) v(clkc)

* control
.control
set num_threads=1
option klu
.endc

.include $ROOT/benches/measure/decision_table.ctl
.end
