v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {@symname} 10 62 0 0 0.25 0.25 {}
T {@name} -75 -90 0 0 0.25 0.25 {}
T {CLK} -75 -48 0 0 0.2 0.2 {}
T {INN} -75 -8 0 0 0.2 0.2 {}
T {INP} -75 32 0 0 0.2 0.2 {}
T {STOP} 75 -28 0 1 0.2 0.2 {}
T {VDD} -12 -55 0 0 0.2 0.2 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=STOP dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
