v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cutoff_timer: input-starved delay line, a scaled replica of one preamplifier half} 60 -420 0 0 0.4 0.4 {}
T {minimum
inverter} 100 130 0 0 0.25 0.25 {}
T {lvt, wide: starts the ramp
at the evaluation edge and
leaves the delay to the pair} 760 -275 0 0 0.25 0.25 {}
T {starving pair, lvt 0.7/0.57: its
square-law current sets the delay,
so STOP slows at slow like the
hvt tail and falls with Vcm} 1090 -170 0 0 0.25 0.25 {}
T {clears the ramp in reset} 760 50 0 0 0.25 0.25 {}
T {N heavy, regular Vt:
the trip point places STOP
on the preamplifier peak
at every corner} 1290 140 0 0 0.25 0.25 {}
T {drives STOP, the
isolation gates and
the O1 kick; N small,
STOP falls in reset} 1540 140 0 0 0.25 0.25 {}
N 80 -320 1520 -320 {lab=VDD}
N 80 220 1520 220 {lab=VSS}
N 60 0 160 0 {lab=CLK}
N 160 -60 160 60 {lab=CLK}
N 160 -60 180 -60 {lab=CLK}
N 160 60 180 60 {lab=CLK}
N 220 -320 220 -90 {lab=VDD}
N 220 -30 220 30 {lab=N1}
N 220 90 220 220 {lab=VSS}
N 220 0 300 0 {lab=N1}
N 300 -240 300 60 {lab=N1}
N 300 -240 620 -240 {lab=N1}
N 300 60 620 60 {lab=N1}
N 660 -320 660 -270 {lab=VDD}
N 660 -210 660 -180 {lab=VS}
N 560 -180 760 -180 {lab=VS}
N 560 -180 560 -150 {lab=VS}
N 760 -180 760 -150 {lab=VS}
N 420 -120 520 -120 {lab=INP}
N 800 -120 860 -120 {lab=INN}
N 560 -90 560 -60 {lab=N2}
N 760 -90 760 -60 {lab=N2}
N 560 -60 760 -60 {lab=N2}
N 660 -60 660 30 {lab=N2}
N 660 90 660 220 {lab=VSS}
N 660 0 1220 0 {lab=N2}
N 1220 -60 1220 60 {lab=N2}
N 1220 -60 1240 -60 {lab=N2}
N 1220 60 1240 60 {lab=N2}
N 1280 -320 1280 -90 {lab=VDD}
N 1280 -30 1280 30 {lab=N3}
N 1280 90 1280 220 {lab=VSS}
N 1280 0 1460 0 {lab=N3}
N 1460 -60 1460 60 {lab=N3}
N 1460 -60 1480 -60 {lab=N3}
N 1460 60 1480 60 {lab=N3}
N 1520 -320 1520 -90 {lab=VDD}
N 1520 -30 1520 30 {lab=STOP}
N 1520 90 1520 220 {lab=VSS}
N 1520 0 1640 0 {lab=STOP}
C {ipin.sym} 60 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 420 -120 0 0 {name=p2 lab=INP}
C {ipin.sym} 860 -120 0 1 {name=p3 lab=INN}
C {opin.sym} 1640 0 0 0 {name=p4 lab=STOP}
C {iopin.sym} 80 -320 0 1 {name=p5 lab=VDD}
C {iopin.sym} 80 220 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -60 0 0 {name=MI1P L=0.15 W=0.42 body=VDD nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 60 0 0 {name=MI1N L=0.15 W=0.42 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -240 0 0 {name=MSW L=0.35 W=2.4 body=VDD nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 -120 0 0 {name=MSTA L=0.57 W=0.7 body=VDD nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 780 -120 0 1 {name=MSTB L=0.57 W=0.7 body=VDD nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 60 0 0 {name=MPD L=0.15 W=0.42 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -60 0 0 {name=MB1P L=0.15 W=0.42 body=VDD nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 60 0 0 {name=MB1N L=0.2 W=0.84 body=VSS nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -60 0 0 {name=MB2P L=0.15 W=2.4 body=VDD nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 60 0 0 {name=MB2N L=0.15 W=0.42 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 280 0 0 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_wire.sym} 720 -180 0 0 {name=l2 sig_type=std_logic lab=VS}
C {lab_wire.sym} 940 0 0 0 {name=l3 sig_type=std_logic lab=N2}
C {lab_wire.sym} 1420 0 0 0 {name=l4 sig_type=std_logic lab=N3}
