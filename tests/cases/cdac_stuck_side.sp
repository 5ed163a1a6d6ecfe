cdac measurement, side A that never switches

* expectations
* expect_absent array_pf
* expect_absent linear_parasitic_ff
* expect_absent channel_charge_ff
* expect_absent injection_high_mv
* expect_absent injection_low_mv
* expect_absent parasitic_ff
* expect_absent coupling_ff
* expect_said the array, side A or the inputs did not move as driven, so no figure is printed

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
VTOPA top_a 0 pwl(0 1.2 10n 1.2 10.1n 1.205)
VTOPB top_b 0 pwl(0 0 10n 0 10.1n -0.003)

.control
set num_threads=1
tran 10p 30n
.endc

.include ../../benches/measure/cdac.ctl

.end
