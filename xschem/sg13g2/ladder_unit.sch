v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ladder_unit: one unit of the fine M-2M ladder, 6 equal series fingers of
w = 3 um, l = 20 um on one gate (l = 120 um in all; 20 um is the longest
length this project draws a gate), from A to B} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -130 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=B}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=BODY}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1
l=20u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 3 0 {name=l1 sig_type=std_logic lab=X1}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 30 1 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=M2
l=20u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 -30 3 0 {name=l5 sig_type=std_logic lab=X2}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 270 30 1 0 {name=l7 sig_type=std_logic lab=X1}
C {lab_pin.sym} 270 0 2 0 {name=l8 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3
l=20u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 3 0 {name=l9 sig_type=std_logic lab=X3}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 30 1 0 {name=l11 sig_type=std_logic lab=X2}
C {lab_pin.sym} 420 0 2 0 {name=l12 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 0 0 0 {name=M4
l=20u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 -30 3 0 {name=l13 sig_type=std_logic lab=X4}
C {lab_pin.sym} 530 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 570 30 1 0 {name=l15 sig_type=std_logic lab=X3}
C {lab_pin.sym} 570 0 2 0 {name=l16 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M5
l=20u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 3 0 {name=l17 sig_type=std_logic lab=X5}
C {lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=G}
C {lab_pin.sym} 720 30 1 0 {name=l19 sig_type=std_logic lab=X4}
C {lab_pin.sym} 720 0 2 0 {name=l20 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 0 0 0 {name=M6
l=20u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -30 3 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 830 0 0 0 {name=l22 sig_type=std_logic lab=G}
C {lab_pin.sym} 870 30 1 0 {name=l23 sig_type=std_logic lab=X5}
C {lab_pin.sym} 870 0 2 0 {name=l24 sig_type=std_logic lab=BODY}
