switch measurement, switch that never conducts

* expectations
* expect_absent ron_max_ohm
* expect_absent ron_min_ohm
* expect_absent ron_spread_ohm
* expect_said the switch never conducted, so no resistance is printed
* expect droop_high_lsb 3 0.01
* expect droop_low_lsb 0.5 0.01
* expect droop_lsb 3 0.01
* expect droop_lsb 0.5 0.01

* parameters
.param vref=1.2
.param delta=10m

* resistance sweep
VSWEEP sweep 0 0.6
RSWEEP sweep vin_sweep 100
ETOP top_reference 0 sweep 0 1
VDELTA top_reference top_sweep {delta}

* switch
BSWITCH vin_sweep top_sweep I = 0

* held plates
VTOPA top_a 0 pwl(0 1.204875 88n 1.171875)
VTOPB top_b 0 pwl(0 -0.0008125 88n 0.0046875)

.control
set num_threads=1
.endc

.include ../../benches/measure/switch.ctl

.end
