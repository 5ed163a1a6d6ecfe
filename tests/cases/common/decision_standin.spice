* decision case stand-in: inputs shaped as in the decision bench, latch outputs that split at each evaluation
* against a trip point that moves from floating_trip to driven_trip at the second track start, and a decision
* latch set tup and reset tdown after the first clock edge crosses half, tupd and tdownd after the later ones

.param vdd=1.8 vcm=0.6
.param tclk=8.333n teval=30.2n tedge=100p
.param vid=0 vdriven=0 prior=0
.param decstart={vdd}
.param tretrack={teval + tclk/2 + tedge}
.param tunprior={teval + 1.5*tclk + tedge}

* clock, crossing half 50 ps after each edge
VCK clkc 0 PULSE(0 {vdd} {teval} 100p 100p {tclk/2-100p} {tclk})

* inputs
VIP inp 0 pwl(0 {vcm + vid/2} {tretrack} {vcm + vid/2} {tretrack + tedge} {vcm + (vdriven + prior)/2}
+ {tunprior} {vcm + (vdriven + prior)/2} {tunprior + tedge} {vcm + vdriven/2})
VIN inn 0 pwl(0 {vcm - vid/2} {tretrack} {vcm - vid/2} {tretrack + tedge} {vcm - (vdriven + prior)/2}
+ {tunprior} {vcm - (vdriven + prior)/2} {tunprior + tedge} {vcm - vdriven/2})

* tail gate low from 150 ps after each edge
.subckt core
VTAIL tailg 0 PULSE({vdd} {tail_low} {teval+150p} 200p 200p {tclk/2} {tclk})
.ends

.model strobe sw vt=0.5 vh=0 ron=1 roff=1e12
.subckt standin clkc inp inn dec
VSUP sup 0 {vdd}
BCMP cmp 0 V = v(inp) - v(inn) > (time < {tretrack} ? {floating_trip} : {driven_trip}) ? 1 : 0
BOUTP outp 0 V = v(clkc) > {vdd/2} ? {vdd}*v(cmp) : {vdd}
BOUTN outn 0 V = v(clkc) > {vdd/2} ? {vdd}*(1 - v(cmp)) : {vdd}
VUP1 up1 0 PULSE(0 1 {teval+50p+tup-5p} 10p 10p 0.5n 1)
VDN1 down1 0 PULSE(0 1 {teval+50p+tdown-5p} 10p 10p 0.5n 1)
VUP2 up2 0 PULSE(0 1 {teval+tclk+50p+tupd-5p} 10p 10p 0.5n {tclk})
VDN2 down2 0 PULSE(0 1 {teval+tclk+50p+tdownd-5p} 10p 10p 0.5n {tclk})
BSET set 0 V = (v(up1) + v(up2))*v(cmp)
BRST reset 0 V = (v(down1) + v(down2))*(1 - v(cmp))
SSET sup dec set 0 strobe
SRST dec 0 reset 0 strobe
CDEC dec 0 100f
RDEC dec 0 1g
xcore core
.ends
xdut clkc inp inn dec standin

.ic v(dec)={decstart}

.save v(dec) v(clkc) v(xdut.xcore.tailg) v(xdut.outp) v(xdut.outn)
