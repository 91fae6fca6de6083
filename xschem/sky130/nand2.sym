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
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 40 0 60 0 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -35 -10 0 0 0.25 0.25 {}
T {@name} 45 -45 0 0 0.25 0.25 {}
T {A} -37 -27 0 0 0.2 0.2 {}
T {B} -37 13 0 0 0.2 0.2 {}
T {Y} 27 -7 0 0 0.2 0.2 {}
T {VDD} 5 -47 0 0 0.2 0.2 {}
T {VSS} 5 33 0 0 0.2 0.2 {}
