wimsar ten conversions a quarter LSB from transitions resolved at decisions 2 to 8, with the SAR logic in d_cosim

* fixture
.include $ROOT/benches/fixtures/converter.spice

* levels
* A differential input a quarter LSB above (side 1) or below (side -1) the transition from code c - 1 to c.
* That transition is resolved at decision k when c is an odd multiple of 2^(8 - k). The first conversion
* after reset counts, so the boot capacitors start it empty.
*   conversion  1   2   3   4   5   6    7    8    9    10
*   transition  7   34  60  88  96  144  192  196  222  249
*   decision    8   7   6   5   3   4    2    6    7    8
*   side        -1  1   -1  1   -1  1    -1   1    -1   1
.func level(c, side) {(c - 128 + 0.25*side)*lsb}

* inputs
vinputp inp_source 0 pwl(0 {vcm + level(7, -1)/2}
+ {tstep(0)} {vcm + level(7, -1)/2} {tstep(0) + tramp} {vcm + level(34, 1)/2}
+ {tstep(1)} {vcm + level(34, 1)/2} {tstep(1) + tramp} {vcm + level(60, -1)/2}
+ {tstep(2)} {vcm + level(60, -1)/2} {tstep(2) + tramp} {vcm + level(88, 1)/2}
+ {tstep(3)} {vcm + level(88, 1)/2} {tstep(3) + tramp} {vcm + level(96, -1)/2}
+ {tstep(4)} {vcm + level(96, -1)/2} {tstep(4) + tramp} {vcm + level(144, 1)/2}
+ {tstep(5)} {vcm + level(144, 1)/2} {tstep(5) + tramp} {vcm + level(192, -1)/2}
+ {tstep(6)} {vcm + level(192, -1)/2} {tstep(6) + tramp} {vcm + level(196, 1)/2}
+ {tstep(7)} {vcm + level(196, 1)/2} {tstep(7) + tramp} {vcm + level(222, -1)/2}
+ {tstep(8)} {vcm + level(222, -1)/2} {tstep(8) + tramp} {vcm + level(249, 1)/2})
vinputn inn_source 0 pwl(0 {vcm - level(7, -1)/2}
+ {tstep(0)} {vcm - level(7, -1)/2} {tstep(0) + tramp} {vcm - level(34, 1)/2}
+ {tstep(1)} {vcm - level(34, 1)/2} {tstep(1) + tramp} {vcm - level(60, -1)/2}
+ {tstep(2)} {vcm - level(60, -1)/2} {tstep(2) + tramp} {vcm - level(88, 1)/2}
+ {tstep(3)} {vcm - level(88, 1)/2} {tstep(3) + tramp} {vcm - level(96, -1)/2}
+ {tstep(4)} {vcm - level(96, -1)/2} {tstep(4) + tramp} {vcm - level(144, 1)/2}
+ {tstep(5)} {vcm - level(144, 1)/2} {tstep(5) + tramp} {vcm - level(192, -1)/2}
+ {tstep(6)} {vcm - level(192, -1)/2} {tstep(6) + tramp} {vcm - level(196, 1)/2}
+ {tstep(7)} {vcm - level(196, 1)/2} {tstep(7) + tramp} {vcm - level(222, -1)/2}
+ {tstep(8)} {vcm - level(222, -1)/2} {tstep(8) + tramp} {vcm - level(249, 1)/2})

* saved nodes
.save v(vdd) v(vref_source) v(vref) v(inp_source) v(inn_source) v(clk) v(done)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xadc.sample) v(xadc.clkc) v(xadc.dp6) v(xadc.dn6) v(xadc.dec)

* control
.control
set num_threads=1
tran 50p 1105n
.endc

.include $ROOT/benches/measure/conversion.ctl

.end
