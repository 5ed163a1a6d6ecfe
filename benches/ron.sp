ron bench: on-resistance of the sampling switch over the input range, taken in transient late in tracking

* includes
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/fixtures/held_array.spice

* parameters
* clock period, 120 MHz
.param tclk={1/120e6}
* conversion period and tracking time, as in the converter
.param period={12*tclk}
.param t_sample={3*tclk}
* First track start. The boot capacitor starts charged from the operating point, as after a converter's hold.
.param t_track=1n
* on-resistance levels, 0 to 1.2 V
.param levels=25
.param level_step=50m
* current drawn through the switch late in each track phase
.param i_test=100u
* logic and input edge time
.param t_edge=100p
.func track(k) {t_track + (k - 1)*period}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VREFSRC vref_source 0 {vref}
RVREF vref_source vref 2

* SAMPLE high for three cycles, BOOST from the second
VSAMPLE sample_source 0 pulse(0 {vdd} {t_track} {t_edge} {t_edge} {t_sample - t_edge} {period})
RSAMPLE sample_source sample_in 100
VBOOST boost_source 0 pulse(0 {vdd} {t_track + tclk} {t_edge} {t_edge} {t_sample - tclk - t_edge} {period})
RBOOST boost_source boost_in 100
XSAMPLEBUF sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
XBOOSTBUF boost_in vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
CWIRESAMPLE sample vss 30f
CWIREBOOST boost vss 30f

* input, one level a conversion, changed in the hold
VRON ron_source 0 pwl(0 0
+ {track(2) - 50n} {0*level_step} {track(2) - 50n + t_edge} {1*level_step}
+ {track(3) - 50n} {1*level_step} {track(3) - 50n + t_edge} {2*level_step}
+ {track(4) - 50n} {2*level_step} {track(4) - 50n + t_edge} {3*level_step}
+ {track(5) - 50n} {3*level_step} {track(5) - 50n + t_edge} {4*level_step}
+ {track(6) - 50n} {4*level_step} {track(6) - 50n + t_edge} {5*level_step}
+ {track(7) - 50n} {5*level_step} {track(7) - 50n + t_edge} {6*level_step}
+ {track(8) - 50n} {6*level_step} {track(8) - 50n + t_edge} {7*level_step}
+ {track(9) - 50n} {7*level_step} {track(9) - 50n + t_edge} {8*level_step}
+ {track(10) - 50n} {8*level_step} {track(10) - 50n + t_edge} {9*level_step}
+ {track(11) - 50n} {9*level_step} {track(11) - 50n + t_edge} {10*level_step}
+ {track(12) - 50n} {10*level_step} {track(12) - 50n + t_edge} {11*level_step}
+ {track(13) - 50n} {11*level_step} {track(13) - 50n + t_edge} {12*level_step}
+ {track(14) - 50n} {12*level_step} {track(14) - 50n + t_edge} {13*level_step}
+ {track(15) - 50n} {13*level_step} {track(15) - 50n + t_edge} {14*level_step}
+ {track(16) - 50n} {14*level_step} {track(16) - 50n + t_edge} {15*level_step}
+ {track(17) - 50n} {15*level_step} {track(17) - 50n + t_edge} {16*level_step}
+ {track(18) - 50n} {16*level_step} {track(18) - 50n + t_edge} {17*level_step}
+ {track(19) - 50n} {17*level_step} {track(19) - 50n + t_edge} {18*level_step}
+ {track(20) - 50n} {18*level_step} {track(20) - 50n + t_edge} {19*level_step}
+ {track(21) - 50n} {19*level_step} {track(21) - 50n + t_edge} {20*level_step}
+ {track(22) - 50n} {20*level_step} {track(22) - 50n + t_edge} {21*level_step}
+ {track(23) - 50n} {21*level_step} {track(23) - 50n + t_edge} {22*level_step}
+ {track(24) - 50n} {22*level_step} {track(24) - 50n + t_edge} {23*level_step}
+ {track(25) - 50n} {23*level_step} {track(25) - 50n + t_edge} {24*level_step})
RRON ron_source ron_in 100
VSENSE ron_top ron_sink 0
ITEST ron_sink 0 pulse(0 {i_test} {t_track + 12n} {t_edge} {t_edge} {12.5n} {period})

* device under test
XRON ron_in ron_top sample boost vdd vss sample_switch

* load, the array with every bottom plate held at VREF
XHELD ron_top vref held_array

* stop time for the control block
.csparam t_stop={track(levels) + period}

* saved nodes
.save v(ron_in) v(ron_top) i(vsense)

* control
.control
set num_threads=1
tran 100p $&t_stop
.endc

.include $ROOT/benches/measure/ron.ctl

.end
