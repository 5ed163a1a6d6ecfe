offset search case (decision_table): trip point outside the search range

* expect_absent offset_mv
* expect_said offset search failed: no flip between -0.06 and 0.06 V

* parameters
.param vdd=1.8 vcm=0.6
.param tclk=8.333n tfirst=1n
.param vid=0 trip=80m

* inputs
VIP inp 0 {vcm+vid/2}
VIN inn 0 {vcm-vid/2}

* decision valid 0.3 ns after the clock edge, mid-rail before it
BDEC dec 0 V = time > {tfirst+0.3n} ? (v(inp) - v(inn) > {trip} ? {vdd} : 0) : {vdd/2}

.control
set num_threads=1
.endc

.include ../../benches/measure/offset.ctl
.end
