sequence bench: trip point and decision time of each decision after a high and after a low previous decision, on floating plates, for the converter model

* parameters
* decision k, 1 to 8, and the sign of decision k-1, 1 high or -1 low
.param decision=2
.param prior=1
* searched part of the source difference at decision k-1 in volts
.param residue=0

* fixture
.include $ROOT/benches/fixtures/floating.spice

* decision k-1
* For k of 2 or more the plates are sampled at decision k-1's common mode with one step of decision k-1's sign
* beyond the residue, so that grounding group 8-k on the higher side at tdac leaves the residue at decision k's
* common mode. Step and common mode are both VREF/2^(k-1) there.
.param first={decision == 1}
.param step={first ? 0 : vref/pow(2, decision - 1)}
.param common={first ? vref/2 : step}
.param stepp={(1 - first)*(prior > 0) ? 8 - decision : -1}
.param stepn={(1 - first)*(prior < 0) ? 8 - decision : -1}

* inputs
VIP srcp 0 {common + (prior*step + residue)/2}
VIN srcn 0 {common - (prior*step + residue)/2}

* history
* Decision 1 follows the previous conversion's last decision by four and a half cycles of reset and a fresh
* sample, which leave nothing of it but the latch's DEC, so the latch starts from the prior. For later decisions
* it starts from the opposite of decision k-1, which must then flip DEC.
.param start_high={first ? prior > 0 : prior < 0}
.ic v(dec)={start_high*vdd} v(xdut.decb)={(1 - start_high)*vdd}

* saved nodes
.save v(dec) v(clkc)

* control
.control
set num_threads=1
option klu
.endc

.include $ROOT/benches/measure/sequence.ctl
.end
