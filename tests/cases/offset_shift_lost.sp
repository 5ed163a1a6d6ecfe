offset_shift case: the trip point leaves the search range at Vcm 0.005

* expect offset_mv 2.0 0.02
* expect offset_mv 47.0 0.02
* expect offset_mv 54.5 0.02
* expect_absent shift_150_mv
* expect_absent shift_75_mv
* expect_absent shift_5_mv
* expect_said an offset search failed, so no shift is printed

* parameters
.param vdd=1.8
.param tclk=8.333n tfirst=1n
.param vid=0 common=0.6

* inputs
VIP inp 0 {common+vid/2}
VIN inn 0 {common-vid/2}

* trip point 2 mV + 100 mV/V below 0.6 V, 61.5 mV at Vcm 0.005
BDEC dec 0 V = time > {tfirst+0.3n} ? (v(inp) - v(inn) > 0.002 + 0.1*(0.6 - 0.5*(v(inp) + v(inn))) ? {vdd} : 0) : {vdd/2}

.control
set num_threads=1
.endc

.include ../../benches/measure/offset_shift.ctl
.end
