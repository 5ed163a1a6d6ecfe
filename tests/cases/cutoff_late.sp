cutoff case: STOP at 11.6 ns, after the held-open latch leaves reset at 11.503 ns

* expect_absent cutoff_timing
* expect stop_ns 1.217 0.005
* expect latch_ns 1.47 0.005
* expect open_latch_ns 1.12 0.005
* expect_said STOP came after a latch left reset, so the cut is late and no cut-off timing is printed

.param tstop=3.242n tlatch=3.5n stopperiod=8.333n
.include common/cutoff_signals.spice

.control
set num_threads=1
let tstop = tfirst + 1.5*tclk
tran 5p $&tstop
.endc

.include ../../benches/measure/cutoff.ctl
.end
