offset bench: comparator trip point by binary search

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

* sources
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0

* clock with 100 ps edges through a kit buffer
VCK ck 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
XBUF ck vss vss vddx vddx clkc sky130_fd_sc_hd__buf_2

* inputs through 100 ohm onto the array capacitance
VIP srcp 0 {vcm+vid/2}
VIN srcn 0 {vcm-vid/2}
RP srcp inp 100
RN srcn inn 100
CP inp 0 {carray}
CN inn 0 {carray}

* device under test
XDUT clkc inp inn dec vdd vss comparator

* next stage, a logic input
XLOAD dec vss vss vddx vddx decb sky130_fd_sc_hd__inv_1

* saved nodes
.save v(dec)

* control
.control
set num_threads=1
option klu
.endc

.include $ROOT/benches/measure/offset.ctl
.end
