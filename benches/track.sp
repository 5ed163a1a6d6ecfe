* wimsar track bench: sampled difference of a near-Nyquist tone through both switches

* includes
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/fixtures/held_array.spice

* options
* A default reltol of 1e-3 would leave about 1 mV of numerical error on the top plates.
.option reltol=1e-4

* parameters
* clock period, 120 MHz
.param tclk={1/120e6}
* conversion period and tracking time, as in the converter
.param period={12*tclk}
.param t_sample={3*tclk}
* first track start, one hold after the boot capacitors start empty
.param t_track={9*tclk}
* samples, and the tone at bin 31 of 64
.param samples=64
.param tone={31/(64*period)}
* amplitude a side, -1 dBFS of the 2.4 V differential full scale
.param amplitude={0.6*10**(-1/20)}
* input common mode
.param vcm={vref/2}
* logic edge time
.param t_edge=100p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VREFSRC vref_source 0 {vref}
RVREF vref_source vref 2

* differential tone behind 100 ohm
VINP inp_source 0 sin({vcm} {amplitude} {tone} 0 0 30)
VINN inn_source 0 sin({vcm} {-amplitude} {tone} 0 0 30)
RINP inp_source vinp 100
RINN inn_source vinn 100

* SAMPLE high for three cycles, BOOST from the second
VSAMPLE sample_source 0 pulse(0 {vdd} {t_track} {t_edge} {t_edge} {t_sample - t_edge} {period})
RSAMPLE sample_source sample_in 100
VBOOST boost_source 0 pulse(0 {vdd} {t_track + tclk} {t_edge} {t_edge} {t_sample - tclk - t_edge} {period})
RBOOST boost_source boost_in 100
XSAMPLEBUF sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
XBOOSTBUF boost_in vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
CWIRESAMPLE sample vss 30f
CWIREBOOST boost vss 30f

* devices under test
XSWITCHP vinp topp sample boost vdd vss sample_switch
XSWITCHN vinn topn sample boost vdd vss sample_switch

* loads, both arrays with every bottom plate held at VREF, comparator input in reset
XHELDP topp vref held_array
XHELDN topn vref held_array
XCOMPARATOR vss vss topp topn outp outn vdd vss comparator_core

* empty boot capacitors
.ic v(xswitchp.boot_top)=0 v(xswitchp.boot_bottom)=0 v(xswitchn.boot_top)=0 v(xswitchn.boot_bottom)=0

* stop time for the control block
.csparam t_stop={t_track + samples*period + 5n}

* saved nodes
.save v(vdd) v(sample) v(topp) v(topn)

* control
.control
set num_threads=1
tran 100p $&t_stop
.endc

.include $ROOT/benches/measure/track.ctl

.end
