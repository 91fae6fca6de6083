v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ladder: the fine DAC's 8-bit M-2M current divider (Bult and Geelen), every device one
ladder_unit on the gate VG. Leg i: two units from node N_i to its top T_i (T1 the MSB);
series unit S_i from N_i to N_i+1; termination TA, TB from N8 to TT; N1 is VSS, so the
ladder is itself the current source: with all tops at one potential leg i carries 2^-i
of the total, the termination 2^-8. D1, D2: the bias diode (gate on drain at VG), fed
about 1.25 uA, so the ladder (one unit's conductance against the diode's two) carries
about 0.625 uA = 2.5 Iu and tracks the diode's current over corners.
XDUM: 102 dummy fingers of the ring and the spare site, both ends on VSS.
Bodies on the guard ring GR.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=T1}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=T2}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=T3}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=T4}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=T5}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=T6}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=T7}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=T8}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=TT}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VG}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
C {iopin.sym} -400 30 0 0 {name=p12 lab=GR}
C {ladder_unit.sym} 100 100 0 0 {name=XL1A}
C {lab_pin.sym} 20 110 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 110 2 0 {name=l2 sig_type=std_logic lab=M1}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=VG}
C {lab_pin.sym} 180 130 2 0 {name=l4 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 350 100 0 0 {name=XL1B}
C {lab_pin.sym} 270 110 0 0 {name=l5 sig_type=std_logic lab=M1}
C {lab_pin.sym} 430 110 2 0 {name=l6 sig_type=std_logic lab=T1}
C {lab_pin.sym} 270 130 0 0 {name=l7 sig_type=std_logic lab=VG}
C {lab_pin.sym} 430 130 2 0 {name=l8 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 600 100 0 0 {name=XL2A}
C {lab_pin.sym} 520 110 0 0 {name=l9 sig_type=std_logic lab=N2}
C {lab_pin.sym} 680 110 2 0 {name=l10 sig_type=std_logic lab=M2}
C {lab_pin.sym} 520 130 0 0 {name=l11 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 130 2 0 {name=l12 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 850 100 0 0 {name=XL2B}
C {lab_pin.sym} 770 110 0 0 {name=l13 sig_type=std_logic lab=M2}
C {lab_pin.sym} 930 110 2 0 {name=l14 sig_type=std_logic lab=T2}
C {lab_pin.sym} 770 130 0 0 {name=l15 sig_type=std_logic lab=VG}
C {lab_pin.sym} 930 130 2 0 {name=l16 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 1100 100 0 0 {name=XL3A}
C {lab_pin.sym} 1020 110 0 0 {name=l17 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1180 110 2 0 {name=l18 sig_type=std_logic lab=M3}
C {lab_pin.sym} 1020 130 0 0 {name=l19 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1180 130 2 0 {name=l20 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 1350 100 0 0 {name=XL3B}
C {lab_pin.sym} 1270 110 0 0 {name=l21 sig_type=std_logic lab=M3}
C {lab_pin.sym} 1430 110 2 0 {name=l22 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1270 130 0 0 {name=l23 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1430 130 2 0 {name=l24 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 100 250 0 0 {name=XL4A}
C {lab_pin.sym} 20 260 0 0 {name=l25 sig_type=std_logic lab=N4}
C {lab_pin.sym} 180 260 2 0 {name=l26 sig_type=std_logic lab=M4}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=VG}
C {lab_pin.sym} 180 280 2 0 {name=l28 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 350 250 0 0 {name=XL4B}
C {lab_pin.sym} 270 260 0 0 {name=l29 sig_type=std_logic lab=M4}
C {lab_pin.sym} 430 260 2 0 {name=l30 sig_type=std_logic lab=T4}
C {lab_pin.sym} 270 280 0 0 {name=l31 sig_type=std_logic lab=VG}
C {lab_pin.sym} 430 280 2 0 {name=l32 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 600 250 0 0 {name=XL5A}
C {lab_pin.sym} 520 260 0 0 {name=l33 sig_type=std_logic lab=N5}
C {lab_pin.sym} 680 260 2 0 {name=l34 sig_type=std_logic lab=M5}
C {lab_pin.sym} 520 280 0 0 {name=l35 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 280 2 0 {name=l36 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 850 250 0 0 {name=XL5B}
C {lab_pin.sym} 770 260 0 0 {name=l37 sig_type=std_logic lab=M5}
C {lab_pin.sym} 930 260 2 0 {name=l38 sig_type=std_logic lab=T5}
C {lab_pin.sym} 770 280 0 0 {name=l39 sig_type=std_logic lab=VG}
C {lab_pin.sym} 930 280 2 0 {name=l40 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 1100 250 0 0 {name=XL6A}
C {lab_pin.sym} 1020 260 0 0 {name=l41 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1180 260 2 0 {name=l42 sig_type=std_logic lab=M6}
C {lab_pin.sym} 1020 280 0 0 {name=l43 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1180 280 2 0 {name=l44 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 1350 250 0 0 {name=XL6B}
C {lab_pin.sym} 1270 260 0 0 {name=l45 sig_type=std_logic lab=M6}
C {lab_pin.sym} 1430 260 2 0 {name=l46 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1270 280 0 0 {name=l47 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1430 280 2 0 {name=l48 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 100 400 0 0 {name=XL7A}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=N7}
C {lab_pin.sym} 180 410 2 0 {name=l50 sig_type=std_logic lab=M7}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=VG}
C {lab_pin.sym} 180 430 2 0 {name=l52 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 350 400 0 0 {name=XL7B}
C {lab_pin.sym} 270 410 0 0 {name=l53 sig_type=std_logic lab=M7}
C {lab_pin.sym} 430 410 2 0 {name=l54 sig_type=std_logic lab=T7}
C {lab_pin.sym} 270 430 0 0 {name=l55 sig_type=std_logic lab=VG}
C {lab_pin.sym} 430 430 2 0 {name=l56 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 600 400 0 0 {name=XL8A}
C {lab_pin.sym} 520 410 0 0 {name=l57 sig_type=std_logic lab=N8}
C {lab_pin.sym} 680 410 2 0 {name=l58 sig_type=std_logic lab=M8}
C {lab_pin.sym} 520 430 0 0 {name=l59 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 430 2 0 {name=l60 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 850 400 0 0 {name=XL8B}
C {lab_pin.sym} 770 410 0 0 {name=l61 sig_type=std_logic lab=M8}
C {lab_pin.sym} 930 410 2 0 {name=l62 sig_type=std_logic lab=T8}
C {lab_pin.sym} 770 430 0 0 {name=l63 sig_type=std_logic lab=VG}
C {lab_pin.sym} 930 430 2 0 {name=l64 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 1100 400 0 0 {name=XS1}
C {lab_pin.sym} 1020 410 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 410 2 0 {name=l66 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 430 0 0 {name=l67 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1180 430 2 0 {name=l68 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 1350 400 0 0 {name=XS2}
C {lab_pin.sym} 1270 410 0 0 {name=l69 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1430 410 2 0 {name=l70 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1270 430 0 0 {name=l71 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1430 430 2 0 {name=l72 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 100 550 0 0 {name=XS3}
C {lab_pin.sym} 20 560 0 0 {name=l73 sig_type=std_logic lab=N3}
C {lab_pin.sym} 180 560 2 0 {name=l74 sig_type=std_logic lab=N4}
C {lab_pin.sym} 20 580 0 0 {name=l75 sig_type=std_logic lab=VG}
C {lab_pin.sym} 180 580 2 0 {name=l76 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 350 550 0 0 {name=XS4}
C {lab_pin.sym} 270 560 0 0 {name=l77 sig_type=std_logic lab=N4}
C {lab_pin.sym} 430 560 2 0 {name=l78 sig_type=std_logic lab=N5}
C {lab_pin.sym} 270 580 0 0 {name=l79 sig_type=std_logic lab=VG}
C {lab_pin.sym} 430 580 2 0 {name=l80 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 600 550 0 0 {name=XS5}
C {lab_pin.sym} 520 560 0 0 {name=l81 sig_type=std_logic lab=N5}
C {lab_pin.sym} 680 560 2 0 {name=l82 sig_type=std_logic lab=N6}
C {lab_pin.sym} 520 580 0 0 {name=l83 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 580 2 0 {name=l84 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 850 550 0 0 {name=XS6}
C {lab_pin.sym} 770 560 0 0 {name=l85 sig_type=std_logic lab=N6}
C {lab_pin.sym} 930 560 2 0 {name=l86 sig_type=std_logic lab=N7}
C {lab_pin.sym} 770 580 0 0 {name=l87 sig_type=std_logic lab=VG}
C {lab_pin.sym} 930 580 2 0 {name=l88 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 1100 550 0 0 {name=XS7}
C {lab_pin.sym} 1020 560 0 0 {name=l89 sig_type=std_logic lab=N7}
C {lab_pin.sym} 1180 560 2 0 {name=l90 sig_type=std_logic lab=N8}
C {lab_pin.sym} 1020 580 0 0 {name=l91 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1180 580 2 0 {name=l92 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 1350 550 0 0 {name=XTA}
C {lab_pin.sym} 1270 560 0 0 {name=l93 sig_type=std_logic lab=N8}
C {lab_pin.sym} 1430 560 2 0 {name=l94 sig_type=std_logic lab=MT}
C {lab_pin.sym} 1270 580 0 0 {name=l95 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1430 580 2 0 {name=l96 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 100 700 0 0 {name=XTB}
C {lab_pin.sym} 20 710 0 0 {name=l97 sig_type=std_logic lab=MT}
C {lab_pin.sym} 180 710 2 0 {name=l98 sig_type=std_logic lab=TT}
C {lab_pin.sym} 20 730 0 0 {name=l99 sig_type=std_logic lab=VG}
C {lab_pin.sym} 180 730 2 0 {name=l100 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 350 700 0 0 {name=XD1}
C {lab_pin.sym} 270 710 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 710 2 0 {name=l102 sig_type=std_logic lab=VG}
C {lab_pin.sym} 270 730 0 0 {name=l103 sig_type=std_logic lab=VG}
C {lab_pin.sym} 430 730 2 0 {name=l104 sig_type=std_logic lab=GR}
C {ladder_unit.sym} 600 700 0 0 {name=XD2}
C {lab_pin.sym} 520 710 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 710 2 0 {name=l106 sig_type=std_logic lab=VG}
C {lab_pin.sym} 520 730 0 0 {name=l107 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 730 2 0 {name=l108 sig_type=std_logic lab=GR}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=MDUM[101:0]
l=20u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 870 3 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 900 0 0 {name=l110 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 930 1 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 900 2 0 {name=l112 sig_type=std_logic lab=GR}
