* wimsar dac_settle bench: top-plate settling at the MSB step and its return

* includes
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/dac_side.spice
.include $ROOT/cells/vref_decap.spice

* parameters
* sampled input, the common mode
.param vin=0.6
* clock period, 120 MHz
.param tclk={1/120e6}
* track start after one hold from empty boot capacitors, boost from the next cycle, then the hold edge
.param t_track={9*tclk}
.param t_boost={10*tclk}
.param t_hold={12*tclk}
* MSB driver input rises, falls, and the end of the run
.param t_step={t_hold + 5n}
.param t_return={t_hold + 20n}
.param t_end={t_hold + 35n}
* logic edge time
.param t_edge=100p

* sources
VDD vdd 0 {vdd}
VREFSRC vref_source 0 {vref}
* reference behind the largest source impedance that the block allows
RVREF vref_source vref 10
VIN vin_source 0 {vin}
RIN vin_source vin 100
VSAMPLE sample_source 0 pwl(0 0 {t_track} 0 {t_track+t_edge} {vdd} {t_hold} {vdd} {t_hold+t_edge} 0)
RSAMPLE sample_source sample_in 100
VBOOST boost_source 0 pwl(0 0 {t_boost} 0 {t_boost+t_edge} {vdd} {t_hold} {vdd} {t_hold+t_edge} 0)
RBOOST boost_source boost_in 100
VMSB msb_source 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {vdd} {t_return} {vdd} {t_return+t_edge} 0)
RMSB msb_source msb_in 100
VLOW low 0 0
VBIAS bias 0 0.6

* VREF decoupling as placed in the converter
XDECAP vref 0 vref_decap

* logic buffers
XSAMPLEBUF sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
XBOOSTBUF boost_in 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
CWIRESAMPLE sample 0 30f
CWIREBOOST boost 0 30f
XMSBBUF msb_in 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_8

* device under test
XSIDE top d6 low low low low low low vref 0 dac_side

* loads, switch in hold and comparator input in reset
XSWITCH vin top sample boost vdd 0 sample_switch
XCOMPARATOR 0 0 top bias out_p out_n vdd 0 comparator_core

* empty boot capacitor
.ic v(xswitch.boot_top)=0 v(xswitch.boot_bottom)=0

* stop time for the control block
.csparam t_stop={t_end}

* saved nodes
.save v(top) v(d6) v(vdd)

* control
.control
set num_threads=1
tran 5p $&t_stop
.endc

.include $ROOT/benches/measure/dac_settle.ctl

.end
