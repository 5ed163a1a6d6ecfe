wimsar power at 10 MS/s over four whole conversions

* includes
.include $ROOT/cells/sar_adc.spice
.include $ROOT/cells/dac_side.spice
.include $ROOT/build/xschem/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period, 120 MHz
.param tclk={1/120e6}
* clock and reset edges
.param tedge=100p
* one LSB, 2.4 V differential full scale over 256 codes
.param lsb={2*vref/256}
* input common mode
.param vcm={vref/2}
* input source impedance
.param rsource=100
* reference source impedance
.param rref=2
* input ramp between conversions
.param tramp=1n
* differential input at the centre of a code
.func vid(code) {(code - 127.5)*lsb}
* input step m, half a cycle after the DONE edge of conversion m
.func tstep(m) {(14.5 + 12*m)*tclk}

* sources
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref {rref}

vclock clock_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
xclockdriver clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

vreset reset_source 0 pwl(0 0 {1.5*tclk} 0 {1.5*tclk + tedge} {vdd})
xresetdriver reset_source 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_1

* The first conversion only settles the circuit. The four counted ones sit at code centres a quarter
* of full scale apart, which stands in for a uniform input.
vinputp inp_source 0 pwl(0 {vcm + vid(128)/2}
+ {tstep(0)} {vcm + vid(128)/2} {tstep(0) + tramp} {vcm + vid(32)/2}
+ {tstep(1)} {vcm + vid(32)/2}  {tstep(1) + tramp} {vcm + vid(160)/2}
+ {tstep(2)} {vcm + vid(160)/2} {tstep(2) + tramp} {vcm + vid(96)/2}
+ {tstep(3)} {vcm + vid(96)/2}  {tstep(3) + tramp} {vcm + vid(224)/2})
vinputn inn_source 0 pwl(0 {vcm - vid(128)/2}
+ {tstep(0)} {vcm - vid(128)/2} {tstep(0) + tramp} {vcm - vid(32)/2}
+ {tstep(1)} {vcm - vid(32)/2}  {tstep(1) + tramp} {vcm - vid(160)/2}
+ {tstep(2)} {vcm - vid(160)/2} {tstep(2) + tramp} {vcm - vid(96)/2}
+ {tstep(3)} {vcm - vid(96)/2}  {tstep(3) + tramp} {vcm - vid(224)/2})
rinputp inp_source vinp {rsource}
rinputn inn_source vinn {rsource}

* device under test
xadc vinp vinn clk rst_n data7 data6 data5 data4 data3 data2 data1 data0 done vdd 0 vref sar_adc

* output loads
xload7 data7 0 0 vdd_bench vdd_bench load7 sky130_fd_sc_hd__inv_1
xload6 data6 0 0 vdd_bench vdd_bench load6 sky130_fd_sc_hd__inv_1
xload5 data5 0 0 vdd_bench vdd_bench load5 sky130_fd_sc_hd__inv_1
xload4 data4 0 0 vdd_bench vdd_bench load4 sky130_fd_sc_hd__inv_1
xload3 data3 0 0 vdd_bench vdd_bench load3 sky130_fd_sc_hd__inv_1
xload2 data2 0 0 vdd_bench vdd_bench load2 sky130_fd_sc_hd__inv_1
xload1 data1 0 0 vdd_bench vdd_bench load1 sky130_fd_sc_hd__inv_1
xload0 data0 0 0 vdd_bench vdd_bench load0 sky130_fd_sc_hd__inv_1
xloaddone done 0 0 vdd_bench vdd_bench loaddone sky130_fd_sc_hd__inv_1

* saved nodes
.save v(vdd) v(vref) i(vsupply) i(vreference) v(xadc.sample)

* control
.control
set num_threads=1
tran 50p 530n
.endc

.include $ROOT/benches/measure/power.ctl

.end
