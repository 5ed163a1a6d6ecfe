decision bench: time from the clock edge to a settled decision, 1 mV beyond the offset, on floating plates

* parameters
* differential input in volts for the evaluation on floating plates, then after the second track start,
* each set by its own search
.param vid=0 vdriven=0
* input step added ahead of the driven decision, so that the decision before it goes the other way
.param prior=0
* decision latch level at the start, the other side from the timed floating decision
.param decstart={vdd}

* fixture
.include $ROOT/benches/fixtures/floating.spice

* second track start once the first evaluation has ended, driven decision two cycles later
.param tretrack={teval + tclk/2 + tedge}
* end of the evaluation between them, where the prior step is taken off
.param tunprior={teval + 1.5*tclk + tedge}

* inputs
VIP srcp 0 pwl(0 {vcm + vid/2} {tretrack} {vcm + vid/2} {tretrack + tedge} {vcm + (vdriven + prior)/2}
+ {tunprior} {vcm + (vdriven + prior)/2} {tunprior + tedge} {vcm + vdriven/2})
VIN srcn 0 pwl(0 {vcm - vid/2} {tretrack} {vcm - vid/2} {tretrack + tedge} {vcm - (vdriven + prior)/2}
+ {tunprior} {vcm - (vdriven + prior)/2} {tunprior + tedge} {vcm - vdriven/2})

* decision latch start
.ic v(dec)={decstart}

* saved nodes
.save v(dec) v(clkc) v(xdut.xcore.tailg) v(xdut.outp) v(xdut.outn)

* control
.control
set num_threads=1
option klu
set driven = 1
.endc

.include $ROOT/benches/measure/decision.ctl
.end
