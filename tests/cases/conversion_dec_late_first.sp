conversion measurement of DEC's arrival, the late decision first

* DEC settles 0.3 ns after its edge at evaluation 5 and 0.2 ns before it at evaluation 61
* expect dec_before_edge_ns -0.3 0.005
* expect dec_setup_margin_ns -0.55 0.005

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
vdec dec ground pwl(0 0 29.3n 0 29.4n 1.8 140.8n 1.8 140.9n 0)
.ends
xadc 0 stand_in

.control
set num_threads=1
tran 50p 205n
.endc

.include ../../benches/measure/conversion.ctl

.end
