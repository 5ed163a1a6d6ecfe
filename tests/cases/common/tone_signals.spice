* Signals shared by the tone measurement cases, on a 1 ns clock. Conversion j (0 to 7) holds at
* 15 + 12 j ns plus holdlag, and its DONE pulse starts at 23 + 12 j ns. A staircase sets both the input
* (the centre of its code) and the output code, and the code of conversion 5 is off by miss. Each case
* sets ndone, holdlag and miss.

.param vdd=1.8 vref=1.2 vcm=0.6 tclk=1n
.param lsb={2*vref/256}
.csparam tclk={tclk}
.func bit(code, weight) {floor((code + 0.5)/weight) - 2*floor((code + 0.5)/(2*weight))}

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}

* staircase of codes, level j from 14 + 12 j ns
vlevel level 0 pwl(0 10 26n 10 26.1n 40 38n 40 38.1n 90 50n 90 50.1n 128 62n 128 62.1n 127
+ 74n 127 74.1n 200 86n 200 86.1n 250 98n 250 98.1n 3)
vmiss miss 0 pwl(0 0 74n 0 74.1n {miss} 86n {miss} 86.1n 0)

* input at the centre of each code
binputp inp_source 0 v={vcm} + 0.5*(v(level) - 127.5)*{lsb}
binputn inn_source 0 v={vcm} - 0.5*(v(level) - 127.5)*{lsb}

* DONE pulses and the output code
vdone done 0 pulse(0 {vdd} 23n 0.1n 0.1n 0.9n 12n {ndone})
bdata7 data7 0 v={vdd}*bit(v(level) + v(miss), 128)
bdata6 data6 0 v={vdd}*bit(v(level) + v(miss), 64)
bdata5 data5 0 v={vdd}*bit(v(level) + v(miss), 32)
bdata4 data4 0 v={vdd}*bit(v(level) + v(miss), 16)
bdata3 data3 0 v={vdd}*bit(v(level) + v(miss), 8)
bdata2 data2 0 v={vdd}*bit(v(level) + v(miss), 4)
bdata1 data1 0 v={vdd}*bit(v(level) + v(miss), 2)
bdata0 data0 0 v={vdd}*bit(v(level) + v(miss), 1)

* stand-in converter, SAMPLE high from 12 + 12 j ns to the hold
.subckt stand_in ground
vsample sample ground pulse(0 1.8 12n 0.1n 0.1n {3n - 0.15n + holdlag} 12n 8)
.ends
xadc 0 stand_in

.control
set num_threads=1
tran 20p 110n
.endc
