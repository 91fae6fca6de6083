v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cs_array: coarse DAC unit array, 2 x 32 active sites (63 units and a spare) in a ring of dummies
binary groups 1, 2, 4, 8 and three thermometer groups of 16 units
XDUM: 72 ring dummies and 1 spare site, drains tied to VS
136 units, 272 sg13_hv_nmos; bodies on the guard ring GR} -360 -330 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=D1}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=D2}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=D4}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=D8}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=D16A}
C {iopin.sym} -300 -10 0 0 {name=p6 lab=D16B}
C {iopin.sym} -300 20 0 0 {name=p7 lab=D16C}
C {ipin.sym} -280 50 0 0 {name=p8 lab=VB}
C {ipin.sym} -280 80 0 0 {name=p9 lab=VC}
C {iopin.sym} -300 110 0 0 {name=p10 lab=VS}
C {iopin.sym} -300 140 0 0 {name=p11 lab=GR}
C {cs_unit.sym} 0 0 0 0 {name=XD1}
C {lab_pin.sym} 0 -70 3 0 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -60 -20 0 0 {name=l2 sig_type=std_logic lab=VC}
C {lab_pin.sym} -60 20 0 0 {name=l3 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 70 1 0 {name=l4 sig_type=std_logic lab=VS}
C {lab_pin.sym} 60 0 2 0 {name=l5 sig_type=std_logic lab=GR}
C {cs_unit.sym} 200 0 0 0 {name=XD2[1:0]}
C {lab_pin.sym} 200 -70 3 0 {name=l6 sig_type=std_logic lab=D2}
C {lab_pin.sym} 140 -20 0 0 {name=l7 sig_type=std_logic lab=VC}
C {lab_pin.sym} 140 20 0 0 {name=l8 sig_type=std_logic lab=VB}
C {lab_pin.sym} 200 70 1 0 {name=l9 sig_type=std_logic lab=VS}
C {lab_pin.sym} 260 0 2 0 {name=l10 sig_type=std_logic lab=GR}
C {cs_unit.sym} 400 0 0 0 {name=XD4[3:0]}
C {lab_pin.sym} 400 -70 3 0 {name=l11 sig_type=std_logic lab=D4}
C {lab_pin.sym} 340 -20 0 0 {name=l12 sig_type=std_logic lab=VC}
C {lab_pin.sym} 340 20 0 0 {name=l13 sig_type=std_logic lab=VB}
C {lab_pin.sym} 400 70 1 0 {name=l14 sig_type=std_logic lab=VS}
C {lab_pin.sym} 460 0 2 0 {name=l15 sig_type=std_logic lab=GR}
C {cs_unit.sym} 600 0 0 0 {name=XD8[7:0]}
C {lab_pin.sym} 600 -70 3 0 {name=l16 sig_type=std_logic lab=D8}
C {lab_pin.sym} 540 -20 0 0 {name=l17 sig_type=std_logic lab=VC}
C {lab_pin.sym} 540 20 0 0 {name=l18 sig_type=std_logic lab=VB}
C {lab_pin.sym} 600 70 1 0 {name=l19 sig_type=std_logic lab=VS}
C {lab_pin.sym} 660 0 2 0 {name=l20 sig_type=std_logic lab=GR}
C {cs_unit.sym} 800 0 0 0 {name=XD16A[15:0]}
C {lab_pin.sym} 800 -70 3 0 {name=l21 sig_type=std_logic lab=D16A}
C {lab_pin.sym} 740 -20 0 0 {name=l22 sig_type=std_logic lab=VC}
C {lab_pin.sym} 740 20 0 0 {name=l23 sig_type=std_logic lab=VB}
C {lab_pin.sym} 800 70 1 0 {name=l24 sig_type=std_logic lab=VS}
C {lab_pin.sym} 860 0 2 0 {name=l25 sig_type=std_logic lab=GR}
C {cs_unit.sym} 1000 0 0 0 {name=XD16B[15:0]}
C {lab_pin.sym} 1000 -70 3 0 {name=l26 sig_type=std_logic lab=D16B}
C {lab_pin.sym} 940 -20 0 0 {name=l27 sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 20 0 0 {name=l28 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 70 1 0 {name=l29 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1060 0 2 0 {name=l30 sig_type=std_logic lab=GR}
C {cs_unit.sym} 1200 0 0 0 {name=XD16C[15:0]}
C {lab_pin.sym} 1200 -70 3 0 {name=l31 sig_type=std_logic lab=D16C}
C {lab_pin.sym} 1140 -20 0 0 {name=l32 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1140 20 0 0 {name=l33 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 70 1 0 {name=l34 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1260 0 2 0 {name=l35 sig_type=std_logic lab=GR}
C {cs_unit.sym} 1400 0 0 0 {name=XDUM[72:0]}
C {lab_pin.sym} 1400 -70 3 0 {name=l36 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1340 -20 0 0 {name=l37 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1340 20 0 0 {name=l38 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1400 70 1 0 {name=l39 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1460 0 2 0 {name=l40 sig_type=std_logic lab=GR}
