cutoff case: cut at 0.9 of the held-open peak, both latches after the cut

* expect cutoff_timing 0.9 0.005
* expect cut_over_open_peak 1.2 0.005
* expect stop_ns 0.517 0.005
* expect latch_ns 1.47 0.005
* expect open_latch_ns 1.12 0.005
* expect peak_ns 0.817 0.01
* expect open_peak_mv 2.0 0.01
* expect open_at_cut_mv 1.8 0.01
* expect cut_at_cut_mv 2.4 0.01
* expect o1_cm_stop_v 0.3012 0.0002

* STOP crosses half at 10.9 ns, the comparator's latch outputs leave reset at 11.853 ns
.param tstop=2.542n tlatch=3.5n stopperiod=8.333n
.include common/cutoff_signals.spice

.control
set num_threads=1
let tstop = tfirst + 1.5*tclk
tran 5p $&tstop
.endc

.include ../../benches/measure/cutoff.ctl
.end
