* wimsar switch bench: sampling switch on-resistance over the input range and hold droop

* includes
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/dac_side.spice

* parameters
* drop across the switch for the resistance sweep
.param delta=10m
* hold edge of SAMPLE
.param t_hold=10n
* inputs swap ends this long after the hold edge
.param t_swap=1n
* logic and input edge time
.param t_edge=100p

* sources
VDD vdd 0 {vdd}
VREFSRC vref_source 0 {vref}
RVREF vref_source vref 2
VLOW low 0 0

* resistance sweep, with the top plate forced delta below the input
VSWEEP sweep 0 0.6
RSWEEP sweep vin_sweep 100
ETOP top_reference 0 sweep 0 1
VDELTA top_reference top_sweep {delta}
VTRACK track_source 0 {vdd}
RTRACK track_source track_in 100

* hold inputs, each swapping to the other end of the range after the hold edge
VINA vin_a_source 0 pwl(0 {vref} {t_hold+t_swap} {vref} {t_hold+t_swap+t_edge} 0)
RINA vin_a_source vin_a 100
VINB vin_b_source 0 pwl(0 0 {t_hold+t_swap} 0 {t_hold+t_swap+t_edge} {vref})
RINB vin_b_source vin_b 100
VSAMPLE sample_source 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+t_edge} 0)
RSAMPLE sample_source sample_in 100

* logic buffers
XTRACKBUF track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_4
XSAMPLEBUF sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_4

* device under test, on-resistance
XSWEEP vin_sweep top_sweep track vdd 0 sample_switch

* device under test, hold from the top and the bottom of the range
XHOLDA vin_a top_a sample vdd 0 sample_switch
XHOLDB vin_b top_b sample vdd 0 sample_switch

* loads, arrays with their bottom plates at VREF
XSIDEA top_a low low low low low low low vref 0 dac_side
XSIDEB top_b low low low low low low low vref 0 dac_side

* saved nodes
.save v(vin_sweep) v(top_sweep) vdelta#branch v(top_a) v(top_b)

* control
.control
set num_threads=1
.endc

.include $ROOT/benches/measure/switch.ctl

.end
