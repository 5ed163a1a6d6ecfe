* Signals shared by the sequence measurement cases: a comparator clock and a DEC that follows a stand-in.
* Decision k-1 (the first evaluation, for k of 2 or more) goes with the sign of the sampled difference,
* prior*step + residue, 0.5 ns after the clock. Decision k (the second evaluation, or the first for k = 1)
* goes with residue > trip, where trip is trip_high after a high decision k-1 and trip_low after a low one,
* and moves DEC rise_ns or fall_ns after the clock plus slope_ns for each millivolt of overdrive.
* Before decision k-1 DEC is the opposite of the prior, and for k = 1 it is the prior.
* Each case sets trip_high, trip_low, rise_ns, fall_ns, slope_ns and wrong_at, the decision k at which
* decision k-1 goes against its sign (0 for none).

.param vdd=1.8 vref=1.2
.param tclk=8.333n teval=30n
.param decision=2 prior=1 residue=0

* comparator clock, crossing half 50 ps after each edge
vck clkc 0 pulse(0 {vdd} {teval} 100p 100p {tclk/2 - 100p} {tclk})

* stand-in DEC
.param first={decision == 1}
.param step={first ? 0 : vref/pow(2, decision - 1)}
.param trip={prior > 0 ? trip_high : trip_low}
.param start_high={first ? prior > 0 : prior < 0}
.param honest={prior*step + residue > 0}
.param was_high={first ? start_high : (decision == wrong_at ? 1 - honest : honest)}
.param now_high={residue > trip}
.param delay={((now_high ? rise_ns : fall_ns) + slope_ns*abs(residue - trip)/1m)*1n - 5p}
.param tfirst={teval + 50p}
.param ta={first ? tfirst + 0.1n : tfirst + 0.5n}
.param tb={first ? tfirst + delay : tfirst + tclk + delay}
vdec dec 0 pwl(0 {vdd*start_high} {ta} {vdd*start_high} {ta + 10p} {vdd*was_high}
+ {tb} {vdd*was_high} {tb + 10p} {vdd*now_high})
