dac_settle measurement, top plate that never steps

* expectations
* expect_absent step_mv
* expect_absent fall_error_lsb
* expect_absent rise_error_lsb
* expect_said the MSB edges or the top-plate step are missing, so no figure is printed

* parameters
.param vref=1.2
.param t_return=30n t_end=45n

* sources
VDD vdd 0 1.8
VMSB d6 0 pwl(0 0 16n 0 16.1n 1.8 31n 1.8 31.1n 0)
VTOP top 0 0.6

.control
set num_threads=1
tran 10p 45n
.endc

.include ../../benches/measure/dac_settle.ctl

.end
