wimsar ten conversions across full scale with the SAR logic in d_cosim

* fixture
.include $ROOT/benches/fixtures/converter.spice

* inputs
vinputp inp_source 0 pwl(0 {vcm + vid(6)/2}
+ {tstep(0)} {vcm + vid(6)/2}   {tstep(0) + tramp} {vcm + vid(33)/2}
+ {tstep(1)} {vcm + vid(33)/2}  {tstep(1) + tramp} {vcm + vid(60)/2}
+ {tstep(2)} {vcm + vid(60)/2}  {tstep(2) + tramp} {vcm + vid(87)/2}
+ {tstep(3)} {vcm + vid(87)/2}  {tstep(3) + tramp} {vcm + vid(114)/2}
+ {tstep(4)} {vcm + vid(114)/2} {tstep(4) + tramp} {vcm + vid(141)/2}
+ {tstep(5)} {vcm + vid(141)/2} {tstep(5) + tramp} {vcm + vid(168)/2}
+ {tstep(6)} {vcm + vid(168)/2} {tstep(6) + tramp} {vcm + vid(195)/2}
+ {tstep(7)} {vcm + vid(195)/2} {tstep(7) + tramp} {vcm + vid(222)/2}
+ {tstep(8)} {vcm + vid(222)/2} {tstep(8) + tramp} {vcm + vid(249)/2})
vinputn inn_source 0 pwl(0 {vcm - vid(6)/2}
+ {tstep(0)} {vcm - vid(6)/2}   {tstep(0) + tramp} {vcm - vid(33)/2}
+ {tstep(1)} {vcm - vid(33)/2}  {tstep(1) + tramp} {vcm - vid(60)/2}
+ {tstep(2)} {vcm - vid(60)/2}  {tstep(2) + tramp} {vcm - vid(87)/2}
+ {tstep(3)} {vcm - vid(87)/2}  {tstep(3) + tramp} {vcm - vid(114)/2}
+ {tstep(4)} {vcm - vid(114)/2} {tstep(4) + tramp} {vcm - vid(141)/2}
+ {tstep(5)} {vcm - vid(141)/2} {tstep(5) + tramp} {vcm - vid(168)/2}
+ {tstep(6)} {vcm - vid(168)/2} {tstep(6) + tramp} {vcm - vid(195)/2}
+ {tstep(7)} {vcm - vid(195)/2} {tstep(7) + tramp} {vcm - vid(222)/2}
+ {tstep(8)} {vcm - vid(222)/2} {tstep(8) + tramp} {vcm - vid(249)/2})

* saved nodes
.save v(vdd) v(vref_source) v(vref) v(inp_source) v(inn_source) v(clk) v(done)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xadc.sample) v(xadc.clkc) v(xadc.dp6) v(xadc.dn6)

* control
.control
set num_threads=1
tran 50p 1105n
.endc

.include $ROOT/benches/measure/conversion.ctl

.end
