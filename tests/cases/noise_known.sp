noise case: 100 kohm thermal noise behind a gain of 10, 1.99 ns integration window

* expect tint_ns 1.99 0.005
* expect o1_hold_v 0.1722 0.001
* expect noise_mv_rms 0.6453 0.005

* parameters
.param vdd=1.8 vcm=0.6
.param tclk=8.333n tfirst=1n

* transient stand-in, tail gate pulses up then down, STOP rises 1.99 ns after the fall
* 1/(2 T_int) just above a point of the dec 20 grid
.subckt tcore
VTAIL tailg 0 PWL(0 0 0.5n 0 0.6n {vdd} 1.2n {vdd} 1.3n 0)
VO1P o1p 0 PWL(0 0 10n 1)
VO1N o1n 0 PWL(0 0.3 10n 0.5)
.ends
.subckt tstandin
VSTOP stop 0 PWL(0 0 3.19n 0 3.29n {vdd})
xcore tcore
.ends
xt tstandin

* input pair stand-in, gate on the held O1 level
.model pch pmos level=54 version=4.8 vth0=-0.45
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b pch w=10u l=10u
.ends
.subckt nstandin
VS src 0 {vdd}
xminp 0 o1p src src sky130_fd_pr__pfet_01v8_lvt
RO1N o1n 0 1meg
.ends
xn nstandin
VHP xn.o1p 0 0.4
VHN xn.o1n 0 0.4

* noise path, 4kTR = 1.658e-15 V^2/Hz at 27 C
VIP srcp 0 DC {vcm} AC 1
RIN srcp in 100k
EOUT out 0 in 0 10

.control
set num_threads=1
.endc

.include ../../benches/measure/noise.ctl
.end
