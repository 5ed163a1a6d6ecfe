offset_shift case: a trip point that moves by 10 mV for each volt the common mode falls

* expect offset_mv 2.0 0.02
* expect offset_mv 6.5 0.02
* expect offset_mv 7.25 0.02
* expect offset_mv 7.95 0.02
* expect shift_150_mv 4.5 0.03
* expect shift_75_mv 5.25 0.03
* expect shift_5_mv 5.95 0.03

* parameters
.param vdd=1.8
.param tclk=8.333n tfirst=1n
.param vid=0 common=0.6

* inputs
VIP inp 0 {common+vid/2}
VIN inn 0 {common-vid/2}

* decision valid 0.3 ns after the clock edge, trip point 2 mV + 10 mV/V below 0.6 V
BDEC dec 0 V = time > {tfirst+0.3n} ? (v(inp) - v(inn) > 0.002 + 0.01*(0.6 - 0.5*(v(inp) + v(inn))) ? {vdd} : 0) : {vdd/2}

.control
set num_threads=1
.endc

.include ../../benches/measure/offset_shift.ctl
.end
