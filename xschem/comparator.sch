v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: core, timer, clock buffer and decision latch} 40 -440 0 0 0.4 0.4 {}
T {local clock buffer} 110 -160 0 0 0.25 0.25 {}
T {equal loads on OUTP and OUTN
whatever DEC holds} 1340 -75 0 0 0.25 0.25 {}
T {holds DEC through reset} 1640 150 0 0 0.25 0.25 {}
N 60 -200 120 -200 {lab=CLKC}
N 200 -200 950 -200 {lab=CLK}
N 950 -200 950 -60 {lab=CLK}
N 950 -60 1000 -60 {lab=CLK}
N 420 -200 420 -40 {lab=CLK}
N 420 -40 500 -40 {lab=CLK}
N 700 -20 1000 -20 {lab=STOP}
N 60 240 980 240 {lab=INN}
N 980 240 980 60 {lab=INN}
N 980 60 1000 60 {lab=INN}
N 100 240 100 0 {lab=INN}
N 100 0 500 0 {lab=INN}
N 200 200 960 200 {lab=INP}
N 960 200 960 20 {lab=INP}
N 960 20 1000 20 {lab=INP}
N 440 200 440 40 {lab=INP}
N 440 40 500 40 {lab=INP}
N 600 -80 600 -100 {lab=VDD}
N 600 80 600 100 {lab=VSS}
N 1100 -120 1100 -140 {lab=VDD}
N 1100 120 1100 140 {lab=VSS}
N 1200 -60 1280 -60 {lab=OUTP}
N 1280 -60 1280 -140 {lab=OUTP}
N 1280 -140 1360 -140 {lab=OUTP}
N 1200 -20 1320 -20 {lab=OUTN}
N 1320 -20 1320 100 {lab=OUTN}
N 1320 100 1360 100 {lab=OUTN}
N 1440 -140 1640 -140 {lab=RSTB}
N 1440 100 1640 100 {lab=SETB}
N 1760 -120 1800 -120 {lab=DECB}
N 1800 -120 1800 -30 {lab=DECB}
N 1600 -30 1800 -30 {lab=DECB}
N 1600 -30 1600 60 {lab=DECB}
N 1600 60 1640 60 {lab=DECB}
N 1760 80 1900 80 {lab=DEC}
N 1780 80 1780 -10 {lab=DEC}
N 1620 -10 1780 -10 {lab=DEC}
N 1620 -10 1620 -100 {lab=DEC}
N 1620 -100 1640 -100 {lab=DEC}
C {ipin.sym} 60 -200 0 0 {name=p1 lab=CLKC}
C {ipin.sym} 200 200 0 0 {name=p2 lab=INP}
C {ipin.sym} 60 240 0 0 {name=p3 lab=INN}
C {opin.sym} 1900 80 0 0 {name=p4 lab=DEC}
C {iopin.sym} 60 -320 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 -280 0 1 {name=p6 lab=VSS}
C {sky130_stdcells/buf_2.sym} 160 -200 0 0 {name=XCLK VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {comparator_core.sym} 1100 0 0 0 {name=XCORE}
C {cutoff_timer.sym} 600 0 0 0 {name=XTIMER}
C {sky130_stdcells/buf_1.sym} 1400 100 0 0 {name=XBUFN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 1400 -140 0 0 {name=XBUFP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1700 80 2 1 {name=XSET VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1700 -120 0 0 {name=XRST VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 -100 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -140 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 140 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 320 -200 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 940 -20 0 0 {name=l6 sig_type=std_logic lab=STOP}
C {lab_wire.sym} 1260 -60 0 0 {name=l7 sig_type=std_logic lab=OUTP}
C {lab_wire.sym} 1300 -20 0 0 {name=l8 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} 1560 -140 0 0 {name=l9 sig_type=std_logic lab=RSTB}
C {lab_wire.sym} 1560 100 0 0 {name=l10 sig_type=std_logic lab=SETB}
C {lab_wire.sym} 1760 -30 0 0 {name=l11 sig_type=std_logic lab=DECB}
