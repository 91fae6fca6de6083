v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cs_unit: one unit current sink, cascoded, on SG13G2 sg13_hv_nmos
current source M1: W = 0.84 um, L = 20 um; cascode M2: W = 0.84 um, L = 1 um
sizes as in designs/trim/sizing_sg13g2.toml} -260 -230 0 0 0.3 0.3 {}
N 20 30 20 90 {lab=x}
N 20 -60 20 -30 {lab=D}
N -80 0 -20 0 {lab=VC}
N -80 120 -20 120 {lab=VB}
N 20 150 20 180 {lab=VS}
N 20 0 60 0 {lab=B}
N 20 120 60 120 {lab=B}
C {iopin.sym} 20 -60 3 0 {name=p1 lab=D}
C {ipin.sym} -80 120 0 0 {name=p2 lab=VB}
C {ipin.sym} -80 0 0 0 {name=p3 lab=VC}
C {iopin.sym} 20 180 1 0 {name=p4 lab=VS}
C {iopin.sym} -200 200 0 0 {name=p5 lab=B}
C {lab_pin.sym} 60 0 2 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 120 2 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 60 2 0 {name=l3 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2
l=1u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M1
l=20u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
