wimsar core bench: comparator core alone with its tail held open, decision time for 10 mV of each sign

* includes
.include $ROOT/build/xschem/comparator_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period at 120 MHz
.param tclk=8.333n
* first evaluation edge of the clock source
.param tfirst=1n
* array capacitance on each input
.param carray=4p
* differential input, positive in the first evaluation and negative in the second
.param vid=10m

* sources
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0
VLOW low 0 0

* clock and STOP through kit buffers, STOP held low so the preamplifier runs held open
VCK ck 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
XCLOCK ck vss vss vddx vddx clk sky130_fd_sc_hd__buf_2
XSTOP low vss vss vddx vddx stop sky130_fd_sc_hd__buf_1

* inputs through 100 ohm onto the array capacitance, swapped in the first reset phase
.param tswap={tfirst+0.75*tclk}
VIP srcp 0 PWL(0 {vcm+vid/2} {tswap} {vcm+vid/2} {tswap+100p} {vcm-vid/2})
VIN srcn 0 PWL(0 {vcm-vid/2} {tswap} {vcm-vid/2} {tswap+100p} {vcm+vid/2})
RP srcp inp 100
RN srcn inn 100
CP inp 0 {carray}
CN inn 0 {carray}

* device under test
XDUT clk stop inp inn outp outn vdd vss comparator_core

* next stage, the decision latch's input buffers
XLOADP outp vss vss vddx vddx loadp sky130_fd_sc_hd__buf_1
XLOADN outn vss vss vddx vddx loadn sky130_fd_sc_hd__buf_1

* saved nodes
.save v(clk) v(outp) v(outn)

* control
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
set num_threads=1
option klu
let tstop = tfirst + 1.5*tclk
tran 10p $&tstop
.endc

.include $ROOT/benches/measure/core.ctl
.end
