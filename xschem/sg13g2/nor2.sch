v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nor2: two-input NOR: NMOS in parallel, PMOS in series (A at VDD), 3.3 V sg13_hv_nmos/pmos
NMOS W = 0.84 um, PMOS W = 1.68 um, L = 0.45 um (designs/trim/sizing_sg13g2.toml)
a code driver or decoder gate of the coarse DAC: it drives static switch gates} -300 -330 0 0 0.3 0.3 {}
N 20 -230 20 -210 {lab=VDD}
N -40 -180 -20 -180 {lab=A}
N 20 -150 20 -130 {lab=x}
N 20 -180 40 -180 {lab=VDD}
N 20 -110 20 -90 {lab=x}
N -40 -60 -20 -60 {lab=B}
N 20 -30 20 -10 {lab=Y}
N 20 -60 40 -60 {lab=VDD}
N 20 10 20 30 {lab=Y}
N -40 60 -20 60 {lab=A}
N 20 90 20 110 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 160 10 160 30 {lab=Y}
N 100 60 120 60 {lab=B}
N 160 90 160 110 {lab=VSS}
N 160 60 180 60 {lab=VSS}
C {ipin.sym} -280 -120 0 0 {name=p1 lab=A}
C {ipin.sym} -280 -80 0 0 {name=p2 lab=B}
C {opin.sym} -280 -40 0 0 {name=p3 lab=Y}
C {iopin.sym} -280 0 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 40 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 20 -230 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -180 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -130 1 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 40 -180 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -110 3 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} -40 -60 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -10 1 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 40 -60 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 10 3 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} -40 60 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 110 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 60 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 10 3 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 100 60 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 160 110 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 60 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MP1
l=0.45u
w=1.68u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP2
l=0.45u
w=1.68u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 60 0 0 {name=MN2
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
