cutoff case: the comparator's latch leaves reset at 10.7 ns, before STOP at 10.9 ns

* expect cutoff_timing 0.54 0.005
* expect stop_ns 0.517 0.005
* expect latch_ns 0.317 0.005
* expect peak_ns 0.517 0.01
* expect open_peak_mv 2.0 0.01
* expect o1_cm_stop_v 0.3009 0.0002

.param tstop=2.542n tlatch=2.347n stopperiod=8.333n
.include common/cutoff_signals.spice

.control
set num_threads=1
let tstop = tfirst + 1.5*tclk
tran 5p $&tstop
.endc

.include ../../benches/measure/cutoff.ctl
.end
