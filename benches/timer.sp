wimsar timer bench: cut-off timer alone, STOP delay at the highest and lowest input common modes

* includes
.include $ROOT/build/xschem/cutoff_timer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period at 120 MHz
.param tclk=8.333n
* evaluation edge of the clock source
.param tfirst=1n
* array capacitance on each input
.param carray=4p
* input common mode, set by the measurement
.param vcommon=0.6

* sources
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0

* clock through the comparator's local buffer
VCK ck 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
XCLOCK ck vss vss vddx vddx clk sky130_fd_sc_hd__buf_2

* inputs at the common mode through 100 ohm onto the array capacitance
VIP srcp 0 {vcommon}
VIN srcn 0 {vcommon}
RP srcp inp 100
RN srcn inn 100
CP inp 0 {carray}
CN inn 0 {carray}

* device under test
XDUT clk inp inn stop vdd vss cutoff_timer

* next stage, about the STOP gates of the core
XLOAD stop vss vss vddx vddx stopb sky130_fd_sc_hd__inv_2

* saved nodes
.save v(clk) v(stop)

* control
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}
.control
set num_threads=1
option klu
.endc

.include $ROOT/benches/measure/timer.ctl
.end
