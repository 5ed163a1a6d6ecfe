noise bench: input-referred noise of the preamplifier, .noise estimate

* ngspice has no periodic noise analysis, so noise_mv_rms is an estimate from .noise.
* The integrating preamplifier is held in the DC state it passes through halfway to the
* cut-off (tail on, pair saturated, O1 held at half its cut-off level), and its
* input-referred density is integrated up to 1/(2 T_int), the noise bandwidth of an
* integration window T_int long. T_int is taken from a transient of the full comparator.

* includes
.include $ROOT/build/xschem/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
* clock period at 120 MHz
.param tclk=8.333n
* evaluation edge of the clock source
.param tfirst=1n
* array capacitance on each input
.param carray=4p
* O1 level held for .noise, set from the transient
.param o1hold=0.4

* sources
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
VDDX vddx 0 {vdd}
VSS vss 0 0

* transient part: full comparator clocked once, 1 mV input
VCK ck 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})
XBUF ck vss vss vddx vddx clkc sky130_fd_sc_hd__buf_2
VTP srctp 0 {vcm+0.0005}
VTN srctn 0 {vcm-0.0005}
RTP srctp tinp 100
RTN srctn tinn 100
CTP tinp 0 {carray}
CTN tinn 0 {carray}
XT clkc tinp tinn tdec vddt vss comparator
XTLOAD tdec vss vss vddx vddx tdecb sky130_fd_sc_hd__inv_1

* noise part: core evaluating with the tail on and STOP low
VIP srcp 0 DC {vcm} AC 1
VIN srcn 0 DC {vcm}
RP srcp inp 100
RN srcn inn 100
CP inp 0 {carray}
CN inn 0 {carray}
XN vdd vss inp inn outp outn vdd vss comparator_core

* O1 held through sensing sources, their differential current read as a voltage
VHP xn.o1p 0 {o1hold}
VHN xn.o1n 0 {o1hold}
HP hp 0 VHP 1
HN out hp VHN -1

* saved nodes
.save v(clkc) v(xt.stop) v(xt.xcore.tailg) v(xt.xcore.o1p) v(xt.xcore.o1n) v(out)

* control
.control
set num_threads=1
option sparse
.endc

.include $ROOT/benches/measure/noise.ctl
.end
