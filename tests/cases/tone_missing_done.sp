tone measurement with the last DONE pulse missing

* expect_absent tone_worst_error_lsb
* expect_said 1 measurements failed, so the chunk is incomplete

.param ndone=7 holdlag=0.3n miss=0
.include common/tone_signals.spice

.include ../../benches/measure/tone.ctl

.end
