* wimsar cdac bench: array capacitance, top-plate parasitic of one side and its coupling to the other, from a charged boot capacitor

* includes
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/dac_side.spice
.include $ROOT/cells/vref_decap.spice
.include $ROOT/build/xschem/comparator.spice

* options
.option reltol=1e-4

* parameters
* input of side A, which is also switched for the attenuation run
.param vin_high=1.2
* input of side B
.param vin_low=0
* clock period, 120 MHz
.param tclk={1/120e6}
* Track start. The boot capacitors start charged from the operating point, as after a converter's hold.
.param t_track=1n
.param t_boost={t_track + tclk}
.param t_hold={t_track + 3*tclk}
* edge of every driver input on side A, and the end of the run
.param t_switch={t_hold + 5n}
.param t_end={t_hold + 12n}
* logic edge time
.param t_edge=100p

* sources
VDD vdd 0 {vdd}
VREFSRC vref_source 0 {vref}
RVREF vref_source vref 2
VINA vin_a_source 0 {vin_high}
RINA vin_a_source vin_a 100
VINB vin_b_source 0 {vin_low}
RINB vin_b_source vin_b 100
VSAMPLE sample_source 0 pwl(0 0 {t_track} 0 {t_track+t_edge} {vdd} {t_hold} {vdd} {t_hold+t_edge} 0)
RSAMPLE sample_source sample_in 100
VBOOST boost_source 0 pwl(0 0 {t_boost} 0 {t_boost+t_edge} {vdd} {t_hold} {vdd} {t_hold+t_edge} 0)
RBOOST boost_source boost_in 100
VDRIVE drive_source 0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd})
RDRIVE drive_source drive_in 100
VLOW low 0 0

* VREF decoupling as placed in the converter
XDECAP vref 0 vref_decap

* logic buffers
XSAMPLEBUF sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
XBOOSTBUF boost_in 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
CWIRESAMPLE sample 0 30f
CWIREBOOST boost 0 30f
XBUF6 drive_in 0 0 vdd vdd da6 sky130_fd_sc_hd__buf_8
XBUF5 drive_in 0 0 vdd vdd da5 sky130_fd_sc_hd__buf_4
XBUF4 drive_in 0 0 vdd vdd da4 sky130_fd_sc_hd__buf_2
XBUF3 drive_in 0 0 vdd vdd da3 sky130_fd_sc_hd__buf_1
XBUF2 drive_in 0 0 vdd vdd da2 sky130_fd_sc_hd__buf_1
XBUF1 drive_in 0 0 vdd vdd da1 sky130_fd_sc_hd__buf_1
XBUF0 drive_in 0 0 vdd vdd da0 sky130_fd_sc_hd__buf_1

* device under test, two sides sampling opposite ends of the range
XSWITCHA vin_a top_a sample boost vdd 0 sample_switch
XSWITCHB vin_b top_b sample boost vdd 0 sample_switch
XSIDEA top_a da6 da5 da4 da3 da2 da1 da0 vref 0 dac_side
XSIDEB top_b low low low low low low low vref 0 dac_side

* Comparator held in reset, as between decisions. The whole comparator level loads the plates, because the
* cut-off timer's starving pair also has its gates on them (about 2 fF at tt).
XCOMPARATOR 0 top_a top_b dec vdd 0 comparator

* bare array with its top plate held, for the capacitance alone
VHOLD hold 0 0.6
XARRAY hold bottom bottom bottom bottom bottom bottom bottom cdac
VBOTTOM bottom_source 0 pwl(0 {vref} {t_switch} {vref} {t_switch+t_edge} 0)
RBOTTOM bottom_source bottom 100

* stop time for the control block
.csparam t_stop={t_end}

* saved nodes
.save v(top_a) v(top_b) v(vin_a) v(vin_b) v(vref) vhold#branch

* control
.control
set num_threads=1
tran 20p $&t_stop
.endc

.include $ROOT/benches/measure/cdac.ctl

.end
