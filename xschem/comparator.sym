v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
T {@name} -50 -65 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {CLKC} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {INP} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.2 0.2 {}
L 4 80 -20 60 -20 {}
T {DEC} 55 -26 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLKC dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=DEC dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
