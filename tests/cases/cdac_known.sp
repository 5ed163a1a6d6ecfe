cdac measurement, 3.6 pF array with 150 fF linear and 25 fF channel parasitic, side B following side A's step by 0.6 mV

* expectations
* expect array_pf 3.6 0.001
* expect linear_parasitic_ff 150 0.5
* expect channel_charge_ff 25 0.5
* expect injection_high_mv 5 0.01
* expect injection_low_mv -3 0.01
* expect parasitic_ff 175 0.5
* expect coupling_ff 1.953 0.02

* hold edge, switching edge of side A and the end of the run
.param t_hold=10n t_switch=15n t_end=30n

* reference and inputs
VREF vref 0 1.2
VINA vin_a 0 1.2
VINB vin_b 0 0

* bare array with its top plate held
VHOLD hold 0 0.6
CARRAY hold bottom 3.6p
VBOTTOM bottom 0 pwl(0 1.2 15n 1.2 15.1n 0)

* sampled top plates, side A switched at 15 ns
VTOPA top_a 0 pwl(0 1.2 10n 1.2 10.1n 1.205 15n 1.205 15.1n 0.053)
VTOPB top_b 0 pwl(0 0 10n 0 10.1n -0.003 15n -0.003 15.1n -0.0036)

.control
set num_threads=1
tran 10p 30n
.endc

.include ../../benches/measure/cdac.ctl

.end
