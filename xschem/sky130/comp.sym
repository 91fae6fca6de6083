v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -10 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=IB dir=inout}
T {IB} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=OUTP dir=in}
T {OUTP} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=OUTN dir=in}
T {OUTN} -55 84 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=CMP dir=out}
T {CMP} 55 4 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 65 -30 0 0 0.25 0.25 {}
