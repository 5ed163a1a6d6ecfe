sequence case: stand-in tripping at +40 mV after a high decision, beyond the first bracket

* expect trip_after_high_mv 40.0000 0.03
* expect trip_after_high_mv 640.0000 0.03
* expect trip_after_high_mv 340.0000 0.03
* expect trip_after_high_mv 190.0000 0.03
* expect trip_after_high_mv 115.0000 0.03
* expect trip_after_high_mv 77.5000 0.03
* expect trip_after_high_mv 58.7500 0.03
* expect trip_after_high_mv 49.3750 0.03
* expect trip_after_low_mv -1.2000 0.03
* expect trip_after_low_mv -601.2000 0.03
* expect trip_after_low_mv -301.2000 0.03
* expect trip_after_low_mv -151.2000 0.03
* expect trip_after_low_mv -76.2000 0.03
* expect trip_after_low_mv -38.7000 0.03
* expect trip_after_low_mv -19.9500 0.03
* expect trip_after_low_mv -10.5750 0.03

.param trip_high=40m trip_low=-1.2m rise_ns=0.35 fall_ns=0.6 slope_ns=0.05 wrong_at=0
.include common/sequence_signals.spice

.save v(dec) v(clkc)

.control
set num_threads=1
.endc

.include ../../benches/measure/sequence.ctl
.end
