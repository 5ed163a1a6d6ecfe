sequence case: decision 4 of the stand-in follows a decision 3 against its sign

* expect_absent trip_after_high_mv
* expect_absent trip_after_low_mv
* expect_said decision 4 after 1: decision k-1 came out against its sign
* expect_said searches failed, so no trip point or decision time is printed
.param trip_high=3.2m trip_low=-1.2m rise_ns=0.35 fall_ns=0.6 slope_ns=0.05 wrong_at=4
.include common/sequence_signals.spice

.save v(dec) v(clkc)

.control
set num_threads=1
.endc

.include ../../benches/measure/sequence.ctl
.end
