cutoff case: STOP rises once only, so the second evaluation has no cut

* expect_absent cutoff_timing
* expect_absent stop_ns
* expect_said no second clock edge with a cut-off and both latches starting inside its evaluation, so no cut-off timing is printed

* a STOP period longer than the run
.param tstop=2.542n tlatch=3.5n stopperiod=100n
.include common/cutoff_signals.spice

.control
set num_threads=1
let tstop = tfirst + 1.5*tclk
tran 5p $&tstop
.endc

.include ../../benches/measure/cutoff.ctl
.end
