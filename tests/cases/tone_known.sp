tone measurement with conversion 5 two codes high

* expect tone_worst_error_lsb 2 0.01

.param ndone=8 holdlag=0.3n miss=2
.include common/tone_signals.spice

.include ../../benches/measure/tone.ctl

.end
