tone measurement with every hold more than half a clock after its edge

* expect_absent tone_worst_error_lsb
* expect_said 8 measurements failed, so the chunk is incomplete

.param ndone=8 holdlag=0.6n miss=0
.include common/tone_signals.spice

.include ../../benches/measure/tone.ctl

.end
