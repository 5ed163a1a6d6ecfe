cutoff bench: O1 difference at STOP against the held-open variant's peak, 1 mV input

* includes
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/cells/comparator_open.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period at 120 MHz
.param tclk=8.333n
* first evaluation edge of the clock source
.param tfirst=2n
* array capacitance on each input
.param carray=4p
* differential input
.param vid=1m

* sources
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0

* clock with 100 ps edges through one kit buffer a comparator
VCK ck 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
XBUFA ck vss vss vddx vddx clka sky130_fd_sc_hd__buf_2
XBUFB ck vss vss vddx vddx clkb sky130_fd_sc_hd__buf_2

* inputs through 100 ohm onto the array capacitance of each comparator
VIP srcp 0 {vcm+vid/2}
VIN srcn 0 {vcm-vid/2}
RAP srcp inpa 100
RAN srcn inna 100
CAP inpa 0 {carray}
CAN inna 0 {carray}
RBP srcp inpb 100
RBN srcn innb 100
CBP inpb 0 {carray}
CBN innb 0 {carray}

* devices under test
XA clka inpa inna deca vdda vss comparator
XB clkb inpb innb decb vddb vss comparator_open

* next stage, a logic input on each decision
XLA deca vss vss vddx vddx loada sky130_fd_sc_hd__inv_1
XLB decb vss vss vddx vddx loadb sky130_fd_sc_hd__inv_1

* saved nodes
.save v(clka) v(xa.stop) v(xa.xcore.o1p) v(xa.xcore.o1n) v(xb.xcore.o1p) v(xb.xcore.o1n) v(xa.outp) v(xa.outn) v(xb.outp) v(xb.outn)

* control
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
set num_threads=1
option klu
let tstop = tfirst + 1.5*tclk
tran 5p $&tstop
.endc

.include $ROOT/benches/measure/cutoff.ctl

* waveforms for the datasheet plot, in the run's own folder
.control
let o1_cut = v(xa.xcore.o1p) - v(xa.xcore.o1n)
let o1_open = v(xb.xcore.o1p) - v(xb.xcore.o1n)
wrdata cutoff_waveforms.txt o1_cut o1_open v(xa.stop) v(clka)
.endc
.end
