* Signals shared by the switch measurement cases: a resistance staircase of five levels through a
* stand-in switch of r0 + r1*V ohm carrying i_test, a plate held at each end with drops of droop_high
* and droop_low volts, and two devices for the stress check. Device 1 sees 1.5 V gate to source while
* tracking and 1.7 V at the first hold edge. Device 2 sits at 1.6 V with its gate at gate2 from 85 to
* 106 ns. Each case sets levels, r0, r1, i_test, droop_high, droop_low and gate2, and its own stress table.

.param vdd=1.8 vref=1.2
.param t_track=10n period=40n t_sample=10n channel_vt=0.3

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* resistance staircase, one level a period, changed in the hold
vron ron_in 0 pwl(0 0 30n 0 30.1n 0.3 70n 0.3 70.1n 0.6 110n 0.6 110.1n 0.9 150n 0.9 150.1n 1.2)
bron ron_top 0 v=v(ron_in) - {i_test}*({r0} + {r1}*v(ron_in))
vprobe probe 0 0.5
vsense probe sink 0
itest sink 0 {i_test}

* plate held high after the first hold edge at 20 ns and low after the second at 60 ns
vstep step_top 0 pwl(0 1.2 22n 1.2 49.5n {1.2 - droop_high} 50n 0 62n 0 89.5n {droop_low} 140n {droop_low})

* device 1, an nfet with 0.5 V on its channel
vdrain1 drain1 0 0.5
vgate1 gate1 0 pwl(0 0 52n 0 52.1n 2.0 58n 2.0 58.1n 0 62n 0 62.1n 2.2 63n 2.2 63.1n 0)

* device 2, an nfet with 1.6 V on its channel
vdrain2 drain2 0 1.6
vgate2 gate2 0 pwl(0 0 85n 0 85.1n {gate2} 106n {gate2} 106.1n 0)
