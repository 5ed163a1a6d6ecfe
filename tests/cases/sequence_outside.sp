sequence case: stand-in tripping at +40 mV after a high decision, beyond three brackets

* expect_absent trip_after_high_mv
* expect_absent trip_after_low_mv
* expect_said decision 1 after 1: one decision over three brackets, so no trip point
.param trip_high=200m trip_low=-1.2m rise_ns=0.35 fall_ns=0.6 slope_ns=0.05 wrong_at=0
.include common/sequence_signals.spice

.save v(dec) v(clkc)

.control
set num_threads=1
.endc

.include ../../benches/measure/sequence.ctl
.end
