switch measurement, plates never sampled

* expectations
* expect ron_max_ohm 160 0.1
* expect ron_min_ohm 100 0.1
* expect ron_spread_ohm 60 0.1
* expect_absent droop_high_lsb
* expect_absent droop_low_lsb
* expect_absent droop_lsb
* expect_said the plates were not sampled apart, so no droop is printed

* parameters
.param vref=1.2
.param delta=10m

* resistance sweep
VSWEEP sweep 0 0.6
RSWEEP sweep vin_sweep 100
ETOP top_reference 0 sweep 0 1
VDELTA top_reference top_sweep {delta}

* switch
BSWITCH vin_sweep top_sweep I = (v(vin_sweep) - v(top_sweep)) / (100 + 50*v(sweep))

* held plates
VTOPA top_a 0 0.3
VTOPB top_b 0 0.3

.control
set num_threads=1
.endc

.include ../../benches/measure/switch.ctl

.end
