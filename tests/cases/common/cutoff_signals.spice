* cutoff case signals: second clock edge crosses half at 10.383 ns
* The held-open O1 difference is 1.8 mV at 10.9 ns, peaks at 2 mV at 11.2 ns and humps to 5 mV at 12 ns, after
* its latch outputs leave reset at 11.503 ns. The comparator's difference reaches 2.4 mV at 10.9 ns and stays.

.param vdd=1.8 vcm=0.6
.param tclk=8.333n tfirst=2n
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam vsup={vdd}

VCK clka 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})

.subckt cutcore
VO1P o1p 0 PWL(0 0.3 10.4n 0.3 10.9n 0.3024 12n 0.3024)
VO1N o1n 0 0.3
.ends
.subckt opencore
VO1P o1p 0 PWL(0 0.3 10.4n 0.3 10.9n 0.3018 11.2n 0.302 11.5n 0.3015 12n 0.305)
VO1N o1n 0 0.3
.ends
.subckt cutstandin
VSTOP stop 0 PULSE(0 {vdd} {tstop} 50p 50p 3n {stopperiod})
VOUTP outp 0 PULSE({vdd} {vdd/2} {tlatch} 100p 100p 3n {tclk})
VOUTN outn 0 PULSE({vdd} {vdd/2} {tlatch} 100p 100p 3n {tclk})
xcore cutcore
.ends
.subckt openstandin
VOUTP outp 0 PULSE({vdd} {vdd/2} 3.15n 100p 100p 3n {tclk})
VOUTN outn 0 PULSE({vdd} {vdd/2} 3.15n 100p 100p 3n {tclk})
xcore opencore
.ends
xa cutstandin
xb openstandin
