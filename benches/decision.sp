decision bench: time from the clock edge to a settled decision, 1 mV beyond the offset

* includes
.include $ROOT/build/xschem/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period at 120 MHz
.param tclk=8.333n
* evaluation edge of the clock source
.param tfirst=1n
* array capacitance on each input
.param carray=4p
* differential input in volts, set by the search
.param vid=0
* first decision, then the timed decision
.param vida=0 vidb=0
* switch from the search input to the timed pair of decisions
.param timed=0

* sources
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0

* clock with 100 ps edges through a kit buffer
VCK ck 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
XBUF ck vss vss vddx vddx clkc sky130_fd_sc_hd__buf_2

* inputs through 100 ohm onto the array capacitance
* input change in the first reset phase
.param tchg={tfirst+0.75*tclk}
* input before and after that change
.param va={(1-timed)*vid+timed*vida} vb={(1-timed)*vid+timed*vidb}
VIP srcp 0 PWL(0 {vcm+va/2} {tchg} {vcm+va/2} {tchg+100p} {vcm+vb/2})
VIN srcn 0 PWL(0 {vcm-va/2} {tchg} {vcm-va/2} {tchg+100p} {vcm-vb/2})
RP srcp inp 100
RN srcn inn 100
CP inp 0 {carray}
CN inn 0 {carray}

* device under test
XDUT clkc inp inn dec vdd vss comparator

* next stage, a logic input
XLOAD dec vss vss vddx vddx decb sky130_fd_sc_hd__inv_1

* saved nodes
.save v(dec) v(clkc) v(xdut.xcore.tailg) @m.xdut.xcore.xminp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xcore.xminp.msky130_fd_pr__pfet_01v8_lvt[vth]

* control
.control
set num_threads=1
option klu
.endc

.include $ROOT/benches/measure/decision.ctl
.end
