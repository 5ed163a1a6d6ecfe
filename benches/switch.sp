* wimsar switch bench: on-resistance over the input range, hold droop and device stress

* includes
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/fixtures/held_array.spice
.include $ROOT/build/xschem/comparator.spice

* parameters
* clock period, 120 MHz
.param tclk={1/120e6}
* conversion period and tracking time, as in the converter
.param period={12*tclk}
.param t_sample={3*tclk}
* first track start, one hold after the boot capacitors start empty
.param t_track={9*tclk}
* on-resistance levels, 0 to 1.2 V
.param levels=25
.param level_step=50m
* current drawn through the switch late in each track phase
.param i_test=100u
* logic and input edge time
.param t_edge=100p
* gate drive beyond a channel end at which the stress check takes a channel as present, the onset
* of weak inversion of the lvt devices at slow
.param channel_vt=0.3
.func track(k) {t_track + (k - 1)*period}
.func hold(k) {track(k) + t_sample}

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

* on-resistance input, one level a conversion, changed in the hold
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

* step input, swapping ends 1 ns after each of the first two hold edges
VSTEP step_source 0 pwl(0 {vref} {hold(1) + 1n} {vref} {hold(1) + 1n + t_edge} 0
+ {hold(2) + 1n} 0 {hold(2) + 1n + t_edge} {vref})
RSTEP step_source step_in 100

* devices under test
XRON ron_in ron_top sample boost vdd vss sample_switch
XSTEP step_in step_top sample boost vdd vss sample_switch

* loads, arrays with every bottom plate held at VREF
XHELDRON ron_top vref held_array
XHELDSTEP step_top vref held_array

* comparator on both plates, clocked as in the converter: CLKC = CMP_EN and not CLK, evaluating in the
* low phases of cycles 3 to 10
VCLOCK clock_source 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {tclk/2 - t_edge} {tclk})
RCLOCK clock_source clock_in 100
VCMPEN cmp_en_source 0 pulse(0 {vdd} {t_track + t_sample} {t_edge} {t_edge} {8*tclk - t_edge} {period})
RCMPEN cmp_en_source cmp_en_in 100
XCLOCKBUF clock_in vss vss vdd vdd clock sky130_fd_sc_hd__buf_2
XCMPENBUF cmp_en_in vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
XCLOCKGATE clock cmp_en vss vss vdd vdd clkc sky130_fd_sc_hd__nor2b_1
CWIRECLKC clkc vss 10f
XCMP clkc step_top ron_top dec vdd vss comparator
XDECBUF dec vss vss vdd vdd decision sky130_fd_sc_hd__buf_1

* stop times for the control block, the step conversions and the whole staircase
.csparam t_steps={track(4)}
.csparam t_stop={track(levels) + period}

* empty boot capacitors
.ic v(xron.boot_top)=0 v(xron.boot_bottom)=0 v(xstep.boot_top)=0 v(xstep.boot_bottom)=0

* saved nodes
.save v(ron_in) v(ron_top) i(vsense) v(vdd) v(vss) v(sample) v(boost) v(step_in) v(step_top)
+ v(xstep.gate) v(xstep.sample_b) v(xstep.boost_b) v(xstep.boot_top) v(xstep.boot_bottom)
+ v(xstep.top_gate) v(xstep.cascode)

* control
.control
set num_threads=1
* device table for the stress check: kind, drain, gate, source, body
set stress_table = ( n step_top xstep.gate step_in vss
+ p step_top xstep.sample_b step_in vdd
+ p vdd xstep.gate xstep.boot_top xstep.boot_top
+ n xstep.boot_bottom xstep.boost_b vss vss
+ n xstep.boot_bottom boost step_in vss
+ p xstep.boot_bottom xstep.boost_b step_in vdd
+ p xstep.gate xstep.top_gate xstep.boot_top xstep.boot_top
+ p xstep.top_gate sample vdd vdd
+ n xstep.top_gate sample xstep.boot_bottom vss
+ n xstep.top_gate xstep.gate xstep.boot_bottom vss
+ n xstep.gate vdd xstep.cascode xstep.cascode
+ n xstep.cascode xstep.sample_b vss vss
+ p xstep.cascode xstep.sample_b vdd vdd
+ p xstep.sample_b sample vdd vdd
+ n xstep.sample_b sample vss vss
+ p xstep.boost_b boost vdd vdd
+ n xstep.boost_b boost vss vss )
* fine steps for the edges of the step conversions, coarse ones for the resistance staircase
tran 20p $&t_steps
tran 100p $&t_stop
.endc

.include $ROOT/benches/measure/switch.ctl

.end
