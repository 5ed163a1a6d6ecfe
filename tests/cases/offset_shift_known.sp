offset_shift case: a trip point that moves by 10 mV for each volt the common mode falls

* expect offset_mv 2.0 0.02
* expect offset_mv 6.5 0.02
* expect offset_mv 7.25 0.02
* expect offset_mv 7.95 0.02
* expect offset_600_mv 2.0 0.02
* expect offset_150_mv 6.5 0.02
* expect offset_75_mv 7.25 0.02
* expect offset_5_mv 7.95 0.02
* expect shift_150_mv 4.5 0.03
* expect shift_75_mv 5.25 0.03
* expect shift_5_mv 5.95 0.03

* parameters
.param vdd=1.8
.param tclk=8.333n teval=30.2n tedge=100p
.param vid=0 vdriven=0 common=0.6

* clock, crossing half 50 ps after each edge
VCK clkc 0 PULSE(0 {vdd} {teval} 100p 100p {tclk/2-100p} {tclk})

* inputs
VIP inp 0 {common + vid/2}
VIN inn 0 {common - vid/2}

* latch stand-in, both outputs at VDD while the clock is low, trip point 2 mV + 10 mV/V below 0.6 V
.subckt standin clkc inp inn
BCMP cmp 0 V = v(inp) - v(inn) > 0.002 + 0.01*(0.6 - 0.5*(v(inp) + v(inn))) ? 1 : 0
BOUTP outp 0 V = v(clkc) > {vdd/2} ? {vdd}*v(cmp) : {vdd}
BOUTN outn 0 V = v(clkc) > {vdd/2} ? {vdd}*(1 - v(cmp)) : {vdd}
.ends
xdut clkc inp inn standin

.save v(xdut.outp) v(xdut.outn)

.control
set num_threads=1
set driven = 0
.endc

.include ../../benches/measure/offset_shift.ctl
.end
