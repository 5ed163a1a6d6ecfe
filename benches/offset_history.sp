offset_history bench: trip point after a high and after a low decision, at four common modes, for the converter model

* parameters
* differential input of the second decision in volts, set by the search
.param vid=0
* differential input of the first decision, which sets the comparator's history
.param prior=0.05
* input common mode, stepped by the measurement
.param common=0.6

* fixture
.include $ROOT/benches/fixtures/comparator.spice

* inputs
* input change in the first reset phase
.param tchg={tfirst+0.75*tclk}
VIP srcp 0 PWL(0 {common+prior/2} {tchg} {common+prior/2} {tchg+100p} {common+vid/2})
VIN srcn 0 PWL(0 {common-prior/2} {tchg} {common-prior/2} {tchg+100p} {common-vid/2})

* saved nodes
.save v(dec)

* control
.control
set num_threads=1
option klu
.endc

.include $ROOT/benches/measure/offset_history.ctl
.end
