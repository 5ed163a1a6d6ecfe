v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
T {@symname} 10 102 0 0 0.25 0.25 {}
T {@name} -75 -130 0 0 0.25 0.25 {}
T {CLK} -75 -68 0 0 0.2 0.2 {}
T {STOP} -75 -28 0 0 0.2 0.2 {}
T {INP} -75 12 0 0 0.2 0.2 {}
T {INN} -75 52 0 0 0.2 0.2 {}
T {OUTP} 75 -68 0 1 0.2 0.2 {}
T {OUTN} 75 -28 0 1 0.2 0.2 {}
T {VDD} -12 -95 0 0 0.2 0.2 {}
T {VSS} -12 80 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CLK dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=STOP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=INN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
