cutoff case: cut 0.2 ns after the held-open peak, before either latch

* expect cutoff_timing 0.8333 0.005
* expect cut_over_open_peak 1.2 0.005
* expect stop_ns 1.017 0.005
* expect open_latch_ns 1.12 0.005
* expect peak_ns 0.817 0.01
* expect open_peak_mv 2.0 0.01
* expect open_at_cut_mv 1.667 0.01

* STOP crosses half at 11.4 ns, the comparator's latch outputs leave reset at 11.853 ns
.param tstop=3.042n tlatch=3.5n stopperiod=8.333n
.include common/cutoff_signals.spice

.control
set num_threads=1
let tstop = tfirst + 1.5*tclk
tran 5p $&tstop
.endc

.include ../../benches/measure/cutoff.ctl
.end
