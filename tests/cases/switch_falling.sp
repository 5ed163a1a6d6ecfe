switch measurement, resistance falling with the input, low plate drooping most

* expectations
* expect ron_max_ohm 220 0.1
* expect ron_min_ohm 100 0.1
* expect ron_spread_ohm 120 0.1
* expect droop_high_lsb 0.5 0.01
* expect droop_low_lsb 3 0.01
* expect droop_lsb 0.5 0.01
* expect droop_lsb 3 0.01

* parameters
.param vref=1.2
.param delta=10m

* resistance sweep
VSWEEP sweep 0 0.6
RSWEEP sweep vin_sweep 100
ETOP top_reference 0 sweep 0 1
VDELTA top_reference top_sweep {delta}

* switch
BSWITCH vin_sweep top_sweep I = (v(vin_sweep) - v(top_sweep)) / (220 - 100*v(sweep))

* held plates
VTOPA top_a 0 pwl(0 1.1991875 88n 1.2046875)
VTOPB top_b 0 pwl(0 0.004875 88n -0.028125)

.control
set num_threads=1
.endc

.include ../../benches/measure/switch.ctl

.end
