* Signals shared by the conversion measurement cases: inputs across full scale, DONE pulses, the
* output code, the clock and VREF with a drop at two evaluations. Each case sets ndone (DONE pulses),
* code1 and code7 (codes of conversions 1 and 7) and droop10 and droop70 (VREF drop in LSB at
* evaluations 10 and 70), and brings its own stand-in converter.

.param vdd=1.8 vref=1.2 vcm=0.6
* setup time that the routed logic asks of DEC
.param dec_setup=0.25n
.param lsb={2*vref/256}
.func vid(code) {(code - 127.5)*lsb}
.func tdone(m) {10n + 20n*m}
.func tclkc(k) {20n + 2n*(k - 1)}
.func bit(code, weight) {floor((code + 0.5)/weight) - 2*floor((code + 0.5)/(2*weight))}

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}

* DONE pulses
vdone done 0 pulse(0 {vdd} 10n 0.1n 0.1n 8n 20n {ndone})

* input, moving on 2 ns after each DONE rise
vinputp inp_source 0 pwl(0 {vcm + vid(-4)/2}
+ {tdone(0) + 2n} {vcm + vid(-4)/2} {tdone(0) + 3n} {vcm + vid(33)/2}
+ {tdone(1) + 2n} {vcm + vid(33)/2} {tdone(1) + 3n} {vcm + vid(60)/2}
+ {tdone(2) + 2n} {vcm + vid(60)/2} {tdone(2) + 3n} {vcm + vid(87)/2}
+ {tdone(3) + 2n} {vcm + vid(87)/2} {tdone(3) + 3n} {vcm + vid(114)/2}
+ {tdone(4) + 2n} {vcm + vid(114)/2} {tdone(4) + 3n} {vcm + vid(141)/2}
+ {tdone(5) + 2n} {vcm + vid(141)/2} {tdone(5) + 3n} {vcm + vid(168)/2}
+ {tdone(6) + 2n} {vcm + vid(168)/2} {tdone(6) + 3n} {vcm + vid(195)/2}
+ {tdone(7) + 2n} {vcm + vid(195)/2} {tdone(7) + 3n} {vcm + vid(222)/2}
+ {tdone(8) + 2n} {vcm + vid(222)/2} {tdone(8) + 3n} {vcm + vid(259)/2})
vinputn inn_source 0 pwl(0 {vcm - vid(-4)/2}
+ {tdone(0) + 2n} {vcm - vid(-4)/2} {tdone(0) + 3n} {vcm - vid(33)/2}
+ {tdone(1) + 2n} {vcm - vid(33)/2} {tdone(1) + 3n} {vcm - vid(60)/2}
+ {tdone(2) + 2n} {vcm - vid(60)/2} {tdone(2) + 3n} {vcm - vid(87)/2}
+ {tdone(3) + 2n} {vcm - vid(87)/2} {tdone(3) + 3n} {vcm - vid(114)/2}
+ {tdone(4) + 2n} {vcm - vid(114)/2} {tdone(4) + 3n} {vcm - vid(141)/2}
+ {tdone(5) + 2n} {vcm - vid(141)/2} {tdone(5) + 3n} {vcm - vid(168)/2}
+ {tdone(6) + 2n} {vcm - vid(168)/2} {tdone(6) + 3n} {vcm - vid(195)/2}
+ {tdone(7) + 2n} {vcm - vid(195)/2} {tdone(7) + 3n} {vcm - vid(222)/2}
+ {tdone(8) + 2n} {vcm - vid(222)/2} {tdone(8) + 3n} {vcm - vid(259)/2})

* output code, zero outside the middle of each DONE pulse
vcode code 0 pwl(0 0
+ {tdone(0) + 2n} 0 {tdone(0) + 2.5n} 0 {tdone(0) + 6n} 0 {tdone(0) + 6.5n} 0
+ {tdone(1) + 2n} 0 {tdone(1) + 2.5n} {code1} {tdone(1) + 6n} {code1} {tdone(1) + 6.5n} 0
+ {tdone(2) + 2n} 0 {tdone(2) + 2.5n} 60 {tdone(2) + 6n} 60 {tdone(2) + 6.5n} 0
+ {tdone(3) + 2n} 0 {tdone(3) + 2.5n} 87 {tdone(3) + 6n} 87 {tdone(3) + 6.5n} 0
+ {tdone(4) + 2n} 0 {tdone(4) + 2.5n} 114 {tdone(4) + 6n} 114 {tdone(4) + 6.5n} 0
+ {tdone(5) + 2n} 0 {tdone(5) + 2.5n} 141 {tdone(5) + 6n} 141 {tdone(5) + 6.5n} 0
+ {tdone(6) + 2n} 0 {tdone(6) + 2.5n} 168 {tdone(6) + 6n} 168 {tdone(6) + 6.5n} 0
+ {tdone(7) + 2n} 0 {tdone(7) + 2.5n} {code7} {tdone(7) + 6n} {code7} {tdone(7) + 6.5n} 0
+ {tdone(8) + 2n} 0 {tdone(8) + 2.5n} 222 {tdone(8) + 6n} 222 {tdone(8) + 6.5n} 0
+ {tdone(9) + 2n} 0 {tdone(9) + 2.5n} 255 {tdone(9) + 6n} 255 {tdone(9) + 6.5n} 0)
bdata7 data7 0 v={vdd}*bit(v(code), 128)
bdata6 data6 0 v={vdd}*bit(v(code), 64)
bdata5 data5 0 v={vdd}*bit(v(code), 32)
bdata4 data4 0 v={vdd}*bit(v(code), 16)
bdata3 data3 0 v={vdd}*bit(v(code), 8)
bdata2 data2 0 v={vdd}*bit(v(code), 4)
bdata1 data1 0 v={vdd}*bit(v(code), 2)
bdata0 data0 0 v={vdd}*bit(v(code), 1)

* clock
vclock clk 0 pulse(0 {vdd} 1n 0.1n 0.1n 1.9n 4n)

* reference at the evaluations
vdroop vref 0 pwl(0 {vref}
+ {tclkc(10) - 0.4n} {vref} {tclkc(10) - 0.3n} {vref - droop10*lsb} {tclkc(10) + 0.3n} {vref - droop10*lsb} {tclkc(10) + 0.4n} {vref}
+ {tclkc(40) - 0.4n} {vref} {tclkc(40) - 0.3n} {vref + 1*lsb} {tclkc(40) + 0.3n} {vref + 1*lsb} {tclkc(40) + 0.4n} {vref}
+ {tclkc(50) + 0.6n} {vref} {tclkc(50) + 0.7n} {vref - 2*lsb} {tclkc(50) + 1.4n} {vref - 2*lsb} {tclkc(50) + 1.5n} {vref}
+ {tclkc(70) - 0.4n} {vref} {tclkc(70) - 0.3n} {vref - droop70*lsb} {tclkc(70) + 0.3n} {vref - droop70*lsb} {tclkc(70) + 0.4n} {vref})
