wimsar eight conversions of a -1 dBFS tone at bin 31 of 64, one chunk of a 64-conversion record

* fixture
.include $ROOT/benches/fixtures/converter.spice

* parameters
* chunk of the record, 0 to 7, set by the run
.param chunk=0
* tone at bin 31 of 64 at 10 MS/s
.param ftone={31/(64*12*tclk)}
* differential peak, 1 dB below full scale (VREF)
.param vpeak={vref*pow(10, -1/20)}
* Chunk k starts 96 k clock periods into the record, so conversion j of chunk k sees the input of
* conversion 8 k + j. The sine's phase stands in for that time shift.
.param phase={360*ftone*96*chunk*tclk}

* inputs
vinputp inp_source 0 sin({vcm} {vpeak/2} {ftone} 0 0 {phase})
vinputn inn_source 0 sin({vcm} {-vpeak/2} {ftone} 0 0 {phase})

* saved nodes
.save v(vdd) v(vref_source) v(inp_source) v(inn_source) v(clk) v(done)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xadc.sample)

* control
.csparam tclk={tclk}
.control
set num_threads=1
tran 50p 910n
.endc

.include $ROOT/benches/measure/tone.ctl

.end
