conversion measurement with a SAMPLE that never falls

* expect_absent worst_error_lsb
* expect_absent dac_delay_ns
* expect_absent vref_droop_lsb
* expect_said 1 measurements failed, so no figure is printed

* shared inputs, DONE pulses, codes, clock and VREF
.param ndone=10 code1=30 code7=196 droop10=0.5 droop70=0.25
.include common/conversion_signals.spice

* stand-in converter
.subckt stand_in ground
vsample sample ground pwl(0 0 2n 0 2.1n 1.8)
vdn6 dn6 ground pwl(0 0 3n 0 3.1n 1.8 4n 1.8 4.1n 0)
vdp6 dp6 ground pwl(0 0 9.5n 0 9.6n 1.8 15n 1.8 15.1n 0)
vclkc clkc ground pulse(0 1.8 20n 0.1n 0.1n 0.9n 2n 80)
vdec dec ground pulse(0 1.8 20.5n 0.1n 0.1n 1.9n 4n 40)
.ends
xadc 0 stand_in

.control
set num_threads=1
tran 50p 205n
.endc

.include ../../benches/measure/conversion.ctl

.end
