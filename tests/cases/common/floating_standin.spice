* floating offset case stand-in: inputs shaped as in the offset bench, and a latch whose outputs split at
* each evaluation against a trip point that moves from floating_trip to driven_trip at the second track start

.param vdd=1.8 vcm=0.6
.param tclk=8.333n teval=30.2n tedge=100p clock_level={vdd}
.param vid=0 vdriven=0
.param tretrack={teval + tclk/2 + tedge}

* clock, crossing half 50 ps after each edge
VCK clkc 0 PULSE(0 {clock_level} {teval} 100p 100p {tclk/2-100p} {tclk})

* inputs
VIP inp 0 pwl(0 {vcm + vid/2} {tretrack} {vcm + vid/2} {tretrack + tedge} {vcm + vdriven/2})
VIN inn 0 pwl(0 {vcm - vid/2} {tretrack} {vcm - vid/2} {tretrack + tedge} {vcm - vdriven/2})

* latch stand-in, both outputs at VDD while the clock is low
.subckt standin clkc inp inn
BCMP cmp 0 V = v(inp) - v(inn) > (time < {tretrack} ? {floating_trip} : {driven_trip}) ? 1 : 0
BOUTP outp 0 V = v(clkc) > {vdd/2} ? {vdd}*v(cmp) : {vdd}
BOUTN outn 0 V = v(clkc) > {vdd/2} ? {vdd}*(1 - v(cmp)) : {vdd}
.ends
xdut clkc inp inn standin

.save v(xdut.outp) v(xdut.outn)
