v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
T {@symname} -50 55 0 0 0.2 0.2 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {CLK} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {STOP} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {INP} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {INN} -55 24 0 0 0.2 0.2 {}
L 4 80 -30 60 -30 {}
T {OUTP} 55 -36 0 1 0.2 0.2 {}
L 4 80 -10 60 -10 {}
T {OUTN} 55 -16 0 1 0.2 0.2 {}
L 4 80 10 60 10 {}
T {VDD} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
T {VSS} 55 24 0 1 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLK dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=STOP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=INP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=OUTP dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=OUTN dir=out}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
