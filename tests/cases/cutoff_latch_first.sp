cutoff case: the comparator's latch leaves reset at 10.7 ns, before STOP at 10.9 ns

* expect_absent cutoff_timing
* expect stop_ns 0.517 0.005
* expect latch_ns 0.317 0.005
* expect open_latch_ns 1.12 0.005
* expect_said STOP came after a latch left reset, so the cut is late and no cut-off timing is printed

.param tstop=2.542n tlatch=2.347n stopperiod=8.333n
.include common/cutoff_signals.spice

.control
set num_threads=1
let tstop = tfirst + 1.5*tclk
tran 5p $&tstop
.endc

.include ../../benches/measure/cutoff.ctl
.end
