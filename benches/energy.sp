energy bench: comparator against its held-open variant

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
* input steps in volts, one a decision, after a warm-up decision
.param d0=-0.2 d1=0.002 d2=-0.002 d3=0.02 d4=-0.02 d5=0.2 d6=-0.2

* sources
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0

* clock with 100 ps edges through one kit buffer a comparator
VCK ck 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
XBUFA ck vss vss vddx vddx clka sky130_fd_sc_hd__buf_2
XBUFB ck vss vss vddx vddx clkb sky130_fd_sc_hd__buf_2

* differential input, changed in the middle of each reset phase
* time of the first input change
.param tchg={tfirst-tclk/4}
VIP srcp 0 PWL(0 {vcm+d0/2}
+ {tchg+1*tclk} {vcm+d0/2} {tchg+1*tclk+100p} {vcm+d1/2}
+ {tchg+2*tclk} {vcm+d1/2} {tchg+2*tclk+100p} {vcm+d2/2}
+ {tchg+3*tclk} {vcm+d2/2} {tchg+3*tclk+100p} {vcm+d3/2}
+ {tchg+4*tclk} {vcm+d3/2} {tchg+4*tclk+100p} {vcm+d4/2}
+ {tchg+5*tclk} {vcm+d4/2} {tchg+5*tclk+100p} {vcm+d5/2}
+ {tchg+6*tclk} {vcm+d5/2} {tchg+6*tclk+100p} {vcm+d6/2})
VIN srcn 0 PWL(0 {vcm-d0/2}
+ {tchg+1*tclk} {vcm-d0/2} {tchg+1*tclk+100p} {vcm-d1/2}
+ {tchg+2*tclk} {vcm-d1/2} {tchg+2*tclk+100p} {vcm-d2/2}
+ {tchg+3*tclk} {vcm-d2/2} {tchg+3*tclk+100p} {vcm-d3/2}
+ {tchg+4*tclk} {vcm-d3/2} {tchg+4*tclk+100p} {vcm-d4/2}
+ {tchg+5*tclk} {vcm-d4/2} {tchg+5*tclk+100p} {vcm-d5/2}
+ {tchg+6*tclk} {vcm-d5/2} {tchg+6*tclk+100p} {vcm-d6/2})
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
.save i(VDDA) i(VDDB) v(ck) v(deca) v(decb) v(xa.stop) v(xa.xcore.o1p) v(xa.xcore.o1n)

* control
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
set num_threads=1
option klu
let tstop = tfirst + 7*tclk
tran 10p $&tstop
.endc

.include $ROOT/benches/measure/energy.ctl
.end
