conversion measurement with a DEC that never moves

* expect_absent dec_before_edge_ns
* expect_absent dec_setup_margin_ns
* expect_absent worst_error_lsb
* expect_said 1 measurements failed, so no figure is printed

* shared inputs, DONE pulses, codes, clock and VREF
.param ndone=10 code1=30 code7=196 droop10=0.5 droop70=0.25
.include common/conversion_signals.spice

* stand-in converter
* Odd evaluations are taken by the CLK edge 1 ns after they start, even ones by the edge 3 ns after, and
* each DEC search ends at the next evaluation, 2 ns after its start.
.subckt stand_in ground
vsample sample ground pwl(0 0 2n 0 2.1n 1.8 6n 1.8 6.1n 0)
vdn6 dn6 ground pwl(0 0 3n 0 3.1n 1.8 4n 1.8 4.1n 0)
vdp6 dp6 ground pwl(0 0 9.5n 0 9.6n 1.8 15n 1.8 15.1n 0)
vclkc clkc ground pulse(0 1.8 20n 0.1n 0.1n 0.9n 2n 80)
vdec dec ground pwl(0 0)
.ends
xadc 0 stand_in

.control
set num_threads=1
tran 50p 205n
.endc

.include ../../benches/measure/conversion.ctl

.end
