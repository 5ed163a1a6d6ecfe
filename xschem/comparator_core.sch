v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator_core: double-tail comparator with cut-off tail} 40 -700 0 0 0.5 0.5 {}
T {clock and STOP drive} 40 -620 0 0 0.35 0.35 {}
T {preamplifier} 940 -620 0 0 0.35 0.35 {}
T {latch} 1800 -620 0 0 0.35 0.35 {}
T {holds the tail
off in reset} 270 -500 0 0 0.25 0.25 {}
T {3 um: turns the tail off
right after STOPB falls} 770 -500 0 0 0.25 0.25 {}
T {turns the tail on fast
at the clock edge} 430 -285 0 0 0.25 0.25 {}
T {matches MGN1
in the stack} 770 -230 0 0 0.25 0.25 {}
T {N strong for the cut,
P small: STOPB has the
reset phase to rise} 400 35 0 0 0.25 0.25 {}
T {drives only the
O1 reset gates} 190 255 0 0 0.25 0.25 {}
T {hvt: the preamplifier slows
at slow as much as the timer;
5 um keeps O1 low at the cut} 1400 -440 0 0 0.25 0.25 {}
T {15 um2 for 4.5 mV offset
sigma, well on VDD keeps
52 fF of well off TAIL} 1100 -320 0 0 0.25 0.25 {}
T {matches MINP} 1400 -300 0 0 0.25 0.25 {}
T {opens at STOP so the pair
cannot join O1P to O1N
through the tail} 770 -100 0 0 0.25 0.25 {}
T {lvt passes O1 above the
NMOS range at slow} 1030 -40 0 0 0.25 0.25 {}
T {as MISNP} 1380 -40 0 0 0.25 0.25 {}
T {as MISNN} 1680 -90 0 0 0.25 0.25 {}
T {O1 reset, clears
1 V in 0.5 ns} 800 190 0 0 0.25 0.25 {}
T {18 fF sets the
integration slope} 1160 205 0 0 0.25 0.25 {}
T {as MRSP} 1610 205 0 0 0.25 0.25 {}
T {matches CO1N} 1770 205 0 0 0.25 0.25 {}
T {lifts O1 by about 0.35 V
at STOP so the latch fires
fast at slow and low Vcm} 1340 205 0 0 0.25 0.25 {}
T {matches CKN} 1910 205 0 0 0.25 0.25 {}
T {output reset
while CLK is low} 1720 -525 0 0 0.25 0.25 {}
T {narrow: light output
load, faster decision
at slow} 1970 -545 0 0 0.25 0.25 {}
T {as MYN} 2300 -525 0 0 0.25 0.25 {}
T {as MZN} 2520 -525 0 0 0.25 0.25 {}
T {0.6 um2
for offset} 1970 -160 0 0 0.25 0.25 {}
T {as MXN} 2300 -160 0 0 0.25 0.25 {}
T {lvt so O1 near 0.5 V
still fires the latch,
3.6 um2 for offset} 2070 205 0 0 0.25 0.25 {}
T {matches MLATP} 2290 205 0 0 0.25 0.25 {}
N 40 -560 2460 -560 {lab=VDD}
N 40 320 2280 320 {lab=VSS}
N 40 -300 600 -300 {lab=CLK}
N 420 -300 420 -460 {lab=CLK}
N 420 -460 440 -460 {lab=CLK}
N 80 -300 80 160 {lab=CLK}
N 80 160 100 160 {lab=CLK}
N 100 100 100 220 {lab=CLK}
N 100 100 120 100 {lab=CLK}
N 100 220 120 220 {lab=CLK}
N 160 70 160 50 {lab=VDD}
N 160 130 160 190 {lab=CLKB}
N 160 250 160 320 {lab=VSS}
N 160 160 960 160 {lab=CLKB}
N 260 -120 300 -120 {lab=STOP}
N 300 -200 300 -40 {lab=STOP}
N 300 -200 320 -200 {lab=STOP}
N 300 -40 320 -40 {lab=STOP}
N 360 -230 360 -250 {lab=VDD}
N 360 -170 360 -70 {lab=STOPB}
N 360 -10 360 10 {lab=VSS}
N 360 -120 960 -120 {lab=STOPB}
N 480 -560 480 -490 {lab=VDD}
N 640 -560 640 -490 {lab=VDD}
N 480 -430 480 -400 {lab=TAILG}
N 640 -430 640 -330 {lab=TAILG}
N 480 -400 640 -400 {lab=TAILG}
N 640 -400 1260 -400 {lab=TAILG}
N 640 -270 640 -230 {lab=GN}
N 680 -460 740 -460 {lab=STOPB}
N 740 -460 740 -120 {lab=STOPB}
N 680 -200 740 -200 {lab=STOPB}
N 1300 -560 1300 -430 {lab=VDD}
N 1300 -370 1300 -340 {lab=TAIL}
N 1000 -340 1600 -340 {lab=TAIL}
N 1000 -340 1000 -310 {lab=TAIL}
N 1600 -340 1600 -310 {lab=TAIL}
N 900 -280 960 -280 {lab=INP}
N 1640 -280 1700 -280 {lab=INN}
N 1000 -250 1000 -150 {lab=DN}
N 1000 -190 1240 -190 {lab=DN}
N 1240 -190 1240 -150 {lab=DN}
N 1600 -250 1600 -150 {lab=DP}
N 1360 -190 1600 -190 {lab=DP}
N 1360 -190 1360 -150 {lab=DP}
N 1280 -120 1320 -120 {lab=STOP}
N 1300 -120 1300 -230 {lab=STOP}
N 1640 -120 1660 -120 {lab=STOPB}
N 1000 -90 1000 130 {lab=O1N}
N 1240 -90 1240 -50 {lab=O1N}
N 1000 -50 1240 -50 {lab=O1N}
N 1000 60 1330 60 {lab=O1N}
N 1330 60 1330 130 {lab=O1N}
N 1900 60 1900 130 {lab=O1P}
N 1150 60 1150 130 {lab=O1N}
N 1000 190 1000 320 {lab=VSS}
N 1150 190 1150 320 {lab=VSS}
N 1600 -90 1600 130 {lab=O1P}
N 1360 -90 1360 -50 {lab=O1P}
N 1360 -50 1600 -50 {lab=O1P}
N 1600 60 1980 60 {lab=O1P}
N 1760 60 1760 130 {lab=O1P}
N 1540 160 1560 160 {lab=CLKB}
N 1600 190 1600 320 {lab=VSS}
N 1760 190 1760 320 {lab=VSS}
N 1000 10 2200 10 {lab=O1N}
N 2200 10 2200 160 {lab=O1N}
N 2200 160 2240 160 {lab=O1N}
N 1980 60 1980 160 {lab=O1P}
N 1980 160 2020 160 {lab=O1P}
N 1800 -400 1820 -400 {lab=CLK}
N 2500 -400 2520 -400 {lab=CLK}
N 1860 -560 1860 -430 {lab=VDD}
N 2060 -560 2060 -430 {lab=VDD}
N 2280 -560 2280 -430 {lab=VDD}
N 2460 -560 2460 -430 {lab=VDD}
N 1860 -370 1860 -330 {lab=OUTN}
N 1860 -330 2060 -330 {lab=OUTN}
N 2060 -370 2060 -230 {lab=OUTN}
N 2280 -370 2280 -230 {lab=OUTP}
N 2280 -330 2460 -330 {lab=OUTP}
N 2460 -370 2460 -330 {lab=OUTP}
N 2100 -400 2120 -400 {lab=OUTP}
N 2100 -200 2120 -200 {lab=OUTP}
N 2120 -400 2120 -200 {lab=OUTP}
N 2120 -290 2280 -290 {lab=OUTP}
N 2220 -400 2240 -400 {lab=OUTN}
N 2220 -200 2240 -200 {lab=OUTN}
N 2220 -400 2220 -120 {lab=OUTN}
N 2060 -270 2220 -270 {lab=OUTN}
N 2060 -170 2060 130 {lab=XN}
N 2280 -170 2280 130 {lab=XP}
N 2060 190 2060 320 {lab=VSS}
N 2280 190 2280 320 {lab=VSS}
N 2460 -330 2640 -330 {lab=OUTP}
N 2220 -120 2640 -120 {lab=OUTN}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} 260 -120 0 0 {name=p2 lab=STOP}
C {ipin.sym} 900 -280 0 0 {name=p3 lab=INP}
C {ipin.sym} 1700 -280 0 1 {name=p4 lab=INN}
C {opin.sym} 2640 -330 0 0 {name=p5 lab=OUTP}
C {opin.sym} 2640 -120 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 40 -560 0 1 {name=p7 lab=VDD}
C {iopin.sym} 40 320 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 140 100 0 0 {name=MCKP L=0.15 W=1 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 220 0 0 {name=MCKN L=0.15 W=0.5 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -200 0 0 {name=MSTP L=0.15 W=0.5 body=VDD nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 -40 0 0 {name=MSTN L=0.15 W=2 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -460 0 0 {name=MGP1 L=0.15 W=1 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -460 0 1 {name=MGP2 L=0.15 W=3 body=VDD nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -300 0 0 {name=MGN1 L=0.15 W=1 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 -200 0 1 {name=MGN2 L=0.15 W=1 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1280 -400 0 0 {name=MTAIL L=0.15 W=5 body=VDD nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 980 -280 0 0 {name=MINP L=0.75 W=20 body=VDD nf=4 mult=1 ad=5.9 as=11.85 pd=27.4 ps=47.7 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1620 -280 0 1 {name=MINN L=0.75 W=20 body=VDD nf=4 mult=1 ad=5.9 as=11.85 pd=27.4 ps=47.7 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 980 160 0 0 {name=MRSP L=0.15 W=1 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 160 0 0 {name=MRSN L=0.15 W=1 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 160 0 0 {name=CO1N W=2.8 L=2.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 160 0 0 {name=CO1P W=2.8 L=2.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 980 -120 0 0 {name=MISNN L=0.15 W=2 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1260 -120 2 0 {name=MISNP L=0.35 W=2 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 -120 0 1 {name=MISPN L=0.15 W=2 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1340 -120 2 1 {name=MISPP L=0.35 W=2 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2040 160 0 0 {name=MLATP L=0.6 W=6 body=VSS nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2260 160 0 0 {name=MLATN L=0.6 W=6 body=VSS nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 -200 0 1 {name=MXN L=0.3 W=2 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 -200 0 0 {name=MXP L=0.3 W=2 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 -400 0 1 {name=MYN L=0.3 W=0.6 body=VDD nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2260 -400 0 0 {name=MYP L=0.3 W=0.6 body=VDD nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1840 -400 0 0 {name=MZN L=0.15 W=1 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2480 -400 0 1 {name=MZP L=0.15 W=1 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -250 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 10 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -170 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -230 0 1 {name=l5 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1660 -120 0 1 {name=l6 sig_type=std_logic lab=STOPB}
C {lab_pin.sym} 1540 160 0 0 {name=l7 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1800 -400 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2520 -400 0 1 {name=l9 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 760 160 0 0 {name=l11 sig_type=std_logic lab=CLKB}
C {lab_wire.sym} 900 -120 0 0 {name=l12 sig_type=std_logic lab=STOPB}
C {lab_wire.sym} 1000 -400 0 0 {name=l13 sig_type=std_logic lab=TAILG}
C {lab_wire.sym} 640 -250 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_wire.sym} 1480 -340 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 1160 -190 0 0 {name=l16 sig_type=std_logic lab=DN}
C {lab_wire.sym} 1480 -190 0 0 {name=l17 sig_type=std_logic lab=DP}
C {lab_wire.sym} 1500 10 0 0 {name=l18 sig_type=std_logic lab=O1N}
C {lab_wire.sym} 1940 60 0 0 {name=l19 sig_type=std_logic lab=O1P}
C {lab_wire.sym} 2060 -60 0 0 {name=l20 sig_type=std_logic lab=XN}
C {lab_wire.sym} 2280 -60 0 0 {name=l21 sig_type=std_logic lab=XP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 160 0 0 {name=CKN W=2.7 L=2.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 160 0 0 {name=CKP W=2.7 L=2.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1330 190 0 1 {name=l22 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1900 190 0 1 {name=l23 sig_type=std_logic lab=STOP}
