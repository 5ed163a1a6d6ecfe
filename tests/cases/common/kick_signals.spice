* Signals shared by the kick measurement cases: a comparator clock and a DEC that follows a stand-in.
* DEC starts low and rises 1 ns after the clock edge when residue > trip, where trip is trip_p with side P
* grounded (imbalance 1) and trip_n with side N grounded. Each case sets trip_p and trip_n.

.param vdd=1.8 tclk=8.333n teval=30n
.param imbalance=1 residue=0

* comparator clock
vck clkc 0 pulse(0 {vdd} {teval} 100p 100p {tclk/2 - 100p} {tclk})

* stand-in DEC
.param trip={imbalance > 0 ? trip_p : trip_n}
.param now_high={residue > trip}
vdec dec 0 pwl(0 0 {teval + 1n} 0 {teval + 1.01n} {vdd*now_high})
