conversion measurement of the clock gate's delay, with the slow clock gate early

* CLKC rises 0.4 ns after each CLK fall and 0.7 ns after one of them (evaluation 3)
* expect clock_gate_ns 0.7 0.005
* expect dec_before_edge_ns 0.5 0.005
* expect dec_setup_margin_ns 0.25 0.005

* shared inputs, DONE pulses, codes, clock and VREF
.param ndone=10 code1=30 code7=196 droop10=0.5 droop70=0.25
.include common/conversion_signals.spice

* stand-in converter
* One evaluation every CLK cycle, each taken by the CLK edge 1.6 ns after it starts (1.3 ns at evaluation 3).
* DEC settles 0.5 ns before every edge.
.subckt stand_in ground
vsample sample ground pwl(0 0 2n 0 2.1n 1.8 6n 1.8 6.1n 0)
vdn6 dn6 ground pwl(0 0 3n 0 3.1n 1.8 4n 1.8 4.1n 0)
vdp6 dp6 ground pwl(0 0 9.5n 0 9.6n 1.8 15n 1.8 15.1n 0)
vclkc clkc ground pwl(
+ 0 0 19.40n 0 19.50n 1.8 20.40n 1.8 20.50n 0 23.40n 0 23.50n 1.8 24.40n 1.8 24.50n 0 27.70n 0 27.80n 1.8 28.70n 1.8 28.80n 0
+ 31.40n 0 31.50n 1.8 32.40n 1.8 32.50n 0 35.40n 0 35.50n 1.8 36.40n 1.8 36.50n 0 39.40n 0 39.50n 1.8 40.40n 1.8 40.50n 0 43.40n 0 43.50n 1.8 44.40n 1.8 44.50n 0
+ 47.40n 0 47.50n 1.8 48.40n 1.8 48.50n 0 51.40n 0 51.50n 1.8 52.40n 1.8 52.50n 0 55.40n 0 55.50n 1.8 56.40n 1.8 56.50n 0 59.40n 0 59.50n 1.8 60.40n 1.8 60.50n 0
+ 63.40n 0 63.50n 1.8 64.40n 1.8 64.50n 0 67.40n 0 67.50n 1.8 68.40n 1.8 68.50n 0 71.40n 0 71.50n 1.8 72.40n 1.8 72.50n 0 75.40n 0 75.50n 1.8 76.40n 1.8 76.50n 0
+ 79.40n 0 79.50n 1.8 80.40n 1.8 80.50n 0 83.40n 0 83.50n 1.8 84.40n 1.8 84.50n 0 87.40n 0 87.50n 1.8 88.40n 1.8 88.50n 0 91.40n 0 91.50n 1.8 92.40n 1.8 92.50n 0
+ 95.40n 0 95.50n 1.8 96.40n 1.8 96.50n 0 99.40n 0 99.50n 1.8 100.40n 1.8 100.50n 0 103.40n 0 103.50n 1.8 104.40n 1.8 104.50n 0 107.40n 0 107.50n 1.8 108.40n 1.8 108.50n 0
+ 111.40n 0 111.50n 1.8 112.40n 1.8 112.50n 0 115.40n 0 115.50n 1.8 116.40n 1.8 116.50n 0 119.40n 0 119.50n 1.8 120.40n 1.8 120.50n 0 123.40n 0 123.50n 1.8 124.40n 1.8 124.50n 0
+ 127.40n 0 127.50n 1.8 128.40n 1.8 128.50n 0 131.40n 0 131.50n 1.8 132.40n 1.8 132.50n 0 135.40n 0 135.50n 1.8 136.40n 1.8 136.50n 0 139.40n 0 139.50n 1.8 140.40n 1.8 140.50n 0
+ 143.40n 0 143.50n 1.8 144.40n 1.8 144.50n 0 147.40n 0 147.50n 1.8 148.40n 1.8 148.50n 0 151.40n 0 151.50n 1.8 152.40n 1.8 152.50n 0 155.40n 0 155.50n 1.8 156.40n 1.8 156.50n 0
+ 159.40n 0 159.50n 1.8 160.40n 1.8 160.50n 0 163.40n 0 163.50n 1.8 164.40n 1.8 164.50n 0 167.40n 0 167.50n 1.8 168.40n 1.8 168.50n 0 171.40n 0 171.50n 1.8 172.40n 1.8 172.50n 0
+ 175.40n 0 175.50n 1.8 176.40n 1.8 176.50n 0 179.40n 0 179.50n 1.8 180.40n 1.8 180.50n 0 183.40n 0 183.50n 1.8 184.40n 1.8 184.50n 0 187.40n 0 187.50n 1.8 188.40n 1.8 188.50n 0
+ 191.40n 0 191.50n 1.8 192.40n 1.8 192.50n 0 195.40n 0 195.50n 1.8 196.40n 1.8 196.50n 0 199.40n 0 199.50n 1.8 200.40n 1.8 200.50n 0 203.40n 0 203.50n 1.8 204.40n 1.8 204.50n 0
+ 207.40n 0 207.50n 1.8 208.40n 1.8 208.50n 0 211.40n 0 211.50n 1.8 212.40n 1.8 212.50n 0 215.40n 0 215.50n 1.8 216.40n 1.8 216.50n 0 219.40n 0 219.50n 1.8 220.40n 1.8 220.50n 0
+ 223.40n 0 223.50n 1.8 224.40n 1.8 224.50n 0 227.40n 0 227.50n 1.8 228.40n 1.8 228.50n 0 231.40n 0 231.50n 1.8 232.40n 1.8 232.50n 0 235.40n 0 235.50n 1.8 236.40n 1.8 236.50n 0
+ 239.40n 0 239.50n 1.8 240.40n 1.8 240.50n 0 243.40n 0 243.50n 1.8 244.40n 1.8 244.50n 0 247.40n 0 247.50n 1.8 248.40n 1.8 248.50n 0 251.40n 0 251.50n 1.8 252.40n 1.8 252.50n 0
+ 255.40n 0 255.50n 1.8 256.40n 1.8 256.50n 0 259.40n 0 259.50n 1.8 260.40n 1.8 260.50n 0 263.40n 0 263.50n 1.8 264.40n 1.8 264.50n 0 267.40n 0 267.50n 1.8 268.40n 1.8 268.50n 0
+ 271.40n 0 271.50n 1.8 272.40n 1.8 272.50n 0 275.40n 0 275.50n 1.8 276.40n 1.8 276.50n 0 279.40n 0 279.50n 1.8 280.40n 1.8 280.50n 0 283.40n 0 283.50n 1.8 284.40n 1.8 284.50n 0
+ 287.40n 0 287.50n 1.8 288.40n 1.8 288.50n 0 291.40n 0 291.50n 1.8 292.40n 1.8 292.50n 0 295.40n 0 295.50n 1.8 296.40n 1.8 296.50n 0 299.40n 0 299.50n 1.8 300.40n 1.8 300.50n 0
+ 303.40n 0 303.50n 1.8 304.40n 1.8 304.50n 0 307.40n 0 307.50n 1.8 308.40n 1.8 308.50n 0 311.40n 0 311.50n 1.8 312.40n 1.8 312.50n 0 315.40n 0 315.50n 1.8 316.40n 1.8 316.50n 0
+ 319.40n 0 319.50n 1.8 320.40n 1.8 320.50n 0 323.40n 0 323.50n 1.8 324.40n 1.8 324.50n 0 327.40n 0 327.50n 1.8 328.40n 1.8 328.50n 0 331.40n 0 331.50n 1.8 332.40n 1.8 332.50n 0
+ 335.40n 0 335.50n 1.8 336.40n 1.8 336.50n 0)
vdec dec ground pulse(0 1.8 20.5n 0.1n 0.1n 3.9n 8n 40)
.ends
xadc 0 stand_in

.control
set num_threads=1
tran 50p 345n
.endc

.include ../../benches/measure/conversion.ctl

.end
