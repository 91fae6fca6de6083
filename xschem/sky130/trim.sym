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
L 4 60 -10 60 350 {}
L 4 60 350 -60 350 {}
L 4 -60 350 -60 -10 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IREF dir=inout}
T {IREF} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
T {VDD} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {VSS} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=C0 dir=in}
T {C0} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=C1 dir=in}
T {C1} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=C2 dir=in}
T {C2} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=C3 dir=in}
T {C3} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=C4 dir=in}
T {C4} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=C5 dir=in}
T {C5} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=F0 dir=in}
T {F0} -55 184 0 0 0.2 0.2 {}
L 4 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=F1 dir=in}
T {F1} -55 204 0 0 0.2 0.2 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=F2 dir=in}
T {F2} -55 224 0 0 0.2 0.2 {}
L 4 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=F3 dir=in}
T {F3} -55 244 0 0 0.2 0.2 {}
L 4 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=F4 dir=in}
T {F4} -55 264 0 0 0.2 0.2 {}
L 4 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=F5 dir=in}
T {F5} -55 284 0 0 0.2 0.2 {}
L 4 -80 310 -60 310 {}
B 5 -82.5 307.5 -77.5 312.5 {name=F6 dir=in}
T {F6} -55 304 0 0 0.2 0.2 {}
L 4 -80 330 -60 330 {}
B 5 -82.5 327.5 -77.5 332.5 {name=F7 dir=in}
T {F7} -55 324 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=OUTP dir=inout}
T {OUTP} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=OUTN dir=inout}
T {OUTN} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=CMP dir=out}
T {CMP} 55 44 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 65 -30 0 0 0.25 0.25 {}
