wimsar ten conversions across full scale with the SAR logic in d_cosim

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

* Reset is released on a falling edge so that it never races the rising edge at the synchronizer.
vreset reset_source 0 pwl(0 0 {1.5*tclk} 0 {1.5*tclk + tedge} {vdd})
xresetdriver reset_source 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_1

vinputp inp_source 0 pwl(0 {vcm + vid(6)/2}
+ {tstep(0)} {vcm + vid(6)/2}   {tstep(0) + tramp} {vcm + vid(33)/2}
+ {tstep(1)} {vcm + vid(33)/2}  {tstep(1) + tramp} {vcm + vid(60)/2}
+ {tstep(2)} {vcm + vid(60)/2}  {tstep(2) + tramp} {vcm + vid(87)/2}
+ {tstep(3)} {vcm + vid(87)/2}  {tstep(3) + tramp} {vcm + vid(114)/2}
+ {tstep(4)} {vcm + vid(114)/2} {tstep(4) + tramp} {vcm + vid(141)/2}
+ {tstep(5)} {vcm + vid(141)/2} {tstep(5) + tramp} {vcm + vid(168)/2}
+ {tstep(6)} {vcm + vid(168)/2} {tstep(6) + tramp} {vcm + vid(195)/2}
+ {tstep(7)} {vcm + vid(195)/2} {tstep(7) + tramp} {vcm + vid(222)/2}
+ {tstep(8)} {vcm + vid(222)/2} {tstep(8) + tramp} {vcm + vid(249)/2})
vinputn inn_source 0 pwl(0 {vcm - vid(6)/2}
+ {tstep(0)} {vcm - vid(6)/2}   {tstep(0) + tramp} {vcm - vid(33)/2}
+ {tstep(1)} {vcm - vid(33)/2}  {tstep(1) + tramp} {vcm - vid(60)/2}
+ {tstep(2)} {vcm - vid(60)/2}  {tstep(2) + tramp} {vcm - vid(87)/2}
+ {tstep(3)} {vcm - vid(87)/2}  {tstep(3) + tramp} {vcm - vid(114)/2}
+ {tstep(4)} {vcm - vid(114)/2} {tstep(4) + tramp} {vcm - vid(141)/2}
+ {tstep(5)} {vcm - vid(141)/2} {tstep(5) + tramp} {vcm - vid(168)/2}
+ {tstep(6)} {vcm - vid(168)/2} {tstep(6) + tramp} {vcm - vid(195)/2}
+ {tstep(7)} {vcm - vid(195)/2} {tstep(7) + tramp} {vcm - vid(222)/2}
+ {tstep(8)} {vcm - vid(222)/2} {tstep(8) + tramp} {vcm - vid(249)/2})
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
.save v(vdd) v(vref_source) v(vref) v(inp_source) v(inn_source) v(clk) v(done)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xadc.sample) v(xadc.clkc) v(xadc.dp6) v(xadc.dn6)

* control
.control
set num_threads=1
tran 50p 1030n
.endc

.include $ROOT/benches/measure/conversion.ctl

.end
