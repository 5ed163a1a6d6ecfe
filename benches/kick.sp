kick bench: comparator trip with the bottom plates of groups 6 and 5 grounded on one side or the other, for the converter model

* parameters
* The caller sets vcm, the common mode of the top plates at the evaluation.
* side whose groups 6 and 5 are grounded, 1 for P and -1 for N
.param imbalance=1
* searched source difference in volts
.param residue=0

* fixture
.param gp6={imbalance > 0} gp5={imbalance > 0} gp4=0 gp3=0 gp2=0 gp1=0 gp0=0
.param gn6={imbalance < 0} gn5={imbalance < 0} gn4=0 gn3=0 gn2=0 gn1=0 gn0=0
.include $ROOT/benches/fixtures/driven.spice

* inputs
VIP srcp 0 {vcm + residue/2}
VIN srcn 0 {vcm - residue/2}

* history
* The latch starts low, as after a low decision, in both states, so the history drops out of their difference.
.ic v(dec)=0 v(xdut.decb)={vdd}

* saved nodes
.save v(dec) v(clkc)

* options
.options trtol=0.5

* control
.control
set num_threads=1
option klu
.endc

.include $ROOT/benches/measure/kick.ctl
.end
