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
L 4 60 -10 60 190 {}
L 4 60 190 -60 190 {}
L 4 -60 190 -60 -10 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VG dir=inout}
T {VG} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=GR dir=inout}
T {GR} -55 44 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=T1 dir=inout}
T {T1} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=T2 dir=inout}
T {T2} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=T3 dir=inout}
T {T3} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=T4 dir=inout}
T {T4} 55 64 0 1 0.2 0.2 {}
L 4 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=T5 dir=inout}
T {T5} 55 84 0 1 0.2 0.2 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=T6 dir=inout}
T {T6} 55 104 0 1 0.2 0.2 {}
L 4 60 130 80 130 {}
B 5 77.5 127.5 82.5 132.5 {name=T7 dir=inout}
T {T7} 55 124 0 1 0.2 0.2 {}
L 4 60 150 80 150 {}
B 5 77.5 147.5 82.5 152.5 {name=T8 dir=inout}
T {T8} 55 144 0 1 0.2 0.2 {}
L 4 60 170 80 170 {}
B 5 77.5 167.5 82.5 172.5 {name=TT dir=inout}
T {TT} 55 164 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 65 -30 0 0 0.25 0.25 {}
