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
L 4 60 -10 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -10 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=inout}
T {A} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=G dir=in}
T {G} -55 24 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=B dir=inout}
T {B} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=BODY dir=inout}
T {BODY} 55 24 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 65 -30 0 0 0.25 0.25 {}
