offset_history case: stand-in tripping at +55 mV, so a +50 mV first input decides low

* expect_absent after_high_mv
* expect_absent after_low_mv
* expect_said 4 searches found no flip or a wrong first decision

* parameters
.param vdd=1.8
.param tclk=8.333n tfirst=1n
.param vid=0
.param prior=0.05
.param common=0.6
.param trip={55m} tup=0.35n tdown=0.6n

* clock, crossing half 50 ps after each edge
VCK clkc 0 PULSE(0 {vdd} {tfirst} 100p 100p {tclk/2-100p} {tclk})

* inputs, changed in the first reset phase
.param tchg={tfirst+0.75*tclk}
VIP inp 0 PWL(0 {common+prior/2} {tchg} {common+prior/2} {tchg+100p} {common+vid/2})
VIN inn 0 PWL(0 {common-prior/2} {tchg} {common-prior/2} {tchg+100p} {common-vid/2})

* input pair stand-in, gate falling at 0.1 V/ns
.model pch pmos level=54 version=4.8 vth0=-0.45
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b pch w=10u l=10u
.ends
.subckt core
VTAIL tailg 0 PULSE({vdd} 0 {tfirst+150p} 200p 200p {tclk/2} {tclk})
VS src 0 {vdd}
VG gate 0 PWL(0 {vdd} 20n {vdd-2})
xminp 0 gate src src sky130_fd_pr__pfet_01v8_lvt
.ends

* latch stand-in, set tup and reset tdown after the clock crosses half
.model strobe sw vt=0.5 vh=0 ron=1 roff=1e12
.subckt standin clkc inp inn dec
VSUP sup 0 {vdd}
BCMP cmp 0 V = v(inp) - v(inn) > {trip} ? 1 : 0
VUP up 0 PULSE(0 1 {tfirst+50p+tup-5p} 10p 10p 0.5n {tclk})
VDN down 0 PULSE(0 1 {tfirst+50p+tdown-5p} 10p 10p 0.5n {tclk})
BSET set 0 V = v(up)*v(cmp)
BRST reset 0 V = v(down)*(1 - v(cmp))
SSET sup dec set 0 strobe
SRST dec 0 reset 0 strobe
CDEC dec 0 100f
RDEC dec 0 1g
xcore core
.ends
xdut clkc inp inn dec standin

* saved nodes
.save v(dec) v(clkc)

.control
set num_threads=1
.endc

.include ../../benches/measure/offset_history.ctl
.end
