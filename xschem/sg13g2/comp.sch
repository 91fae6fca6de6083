v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comp: continuous-time comparator, 3.3 V sg13_hv_nmos/pmos. CMP = 1 when V(OUTP) > V(OUTN).
Bias: IB (1.25 uA in, from bias's PMOS branch MPC) into the diode MB; the tail MT1/MT2
(each MB's size) sinks 2.5 uA from the preamplifier; MBN (half MB) draws 0.625 uA from
the PMOS diode MBP, which MPT (5.5 times MBP) copies into LT, the latch's tail: 3.4 uA.
Preamplifier: the NMOS pair MA1/MA2 (gate OUTP, drain PA) and MB1/MB2 (gate OUTN,
drain PB) into the PMOS load diodes MLA/MLB; gain gm(MA) / gm(MLA), about 8. It divides
the latch's offset and hysteresis at the inputs and speeds the latch. MDUM1/MDUM2: the
quad's dummy end fingers, off, both regions on PA.
Latch: the PMOS pair ML1A/ML1B (gate PA, drain XA) and ML2A/ML2B (gate PB, drain XB) from
LT into the NMOS load diodes N3/N4; the cross devices N6 (gate XA, drain XB) and N7 (gate XB,
drain XA), wider than N3/N4: positive feedback, and hysteresis from their width ratio.
The latch quad has no dummy fingers (pair.py: dummies = none).
Output: N8 and N9 mirror N4 and N3; P10/P11 mirror N8's current into O1, against N9's;
the inverter MIN/MIP drives CMP from O1.
Sizes and their hand figures: designs/trim/sizing_sg13g2.toml, table [comp].} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -190 0 0 {name=p3 lab=IB}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=OUTP}
C {ipin.sym} -400 -130 0 0 {name=p5 lab=OUTN}
C {opin.sym} -400 -100 0 0 {name=p6 lab=CMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MB
l=20u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 3 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -170 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MT1
l=20u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 3 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -170 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MT2
l=20u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 3 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 -170 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MBN
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 3 0 {name=l13 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 -170 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -200 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MBP
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -170 1 0 {name=l17 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 780 -200 0 0 {name=l18 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 -230 3 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -200 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MPT
l=10u
w=11u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -170 1 0 {name=l21 sig_type=std_logic lab=LT}
C {lab_pin.sym} 980 -200 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1020 -230 3 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -200 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA1
l=5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 3 0 {name=l25 sig_type=std_logic lab=PA}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 30 1 0 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MA2
l=5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 3 0 {name=l29 sig_type=std_logic lab=PA}
C {lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 30 1 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB1
l=5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 3 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 30 1 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MB2
l=5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 3 0 {name=l37 sig_type=std_logic lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 30 1 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 0 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MDUM1
l=5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 3 0 {name=l41 sig_type=std_logic lab=PA}
C {lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 30 1 0 {name=l43 sig_type=std_logic lab=PA}
C {lab_pin.sym} 820 0 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MDUM2
l=5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 3 0 {name=l45 sig_type=std_logic lab=PA}
C {lab_pin.sym} 980 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 30 1 0 {name=l47 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1020 0 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MLA
l=14u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 1 0 {name=l49 sig_type=std_logic lab=PA}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 170 3 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MLB
l=14u
w=1.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 1 0 {name=l53 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 200 0 0 {name=l54 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 170 3 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=ML1A
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 1 0 {name=l57 sig_type=std_logic lab=XA}
C {lab_pin.sym} 380 200 0 0 {name=l58 sig_type=std_logic lab=PA}
C {lab_pin.sym} 420 170 3 0 {name=l59 sig_type=std_logic lab=LT}
C {lab_pin.sym} 420 200 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=ML1B
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 1 0 {name=l61 sig_type=std_logic lab=XA}
C {lab_pin.sym} 580 200 0 0 {name=l62 sig_type=std_logic lab=PA}
C {lab_pin.sym} 620 170 3 0 {name=l63 sig_type=std_logic lab=LT}
C {lab_pin.sym} 620 200 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=ML2A
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 1 0 {name=l65 sig_type=std_logic lab=XB}
C {lab_pin.sym} 780 200 0 0 {name=l66 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 170 3 0 {name=l67 sig_type=std_logic lab=LT}
C {lab_pin.sym} 820 200 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=ML2B
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 230 1 0 {name=l69 sig_type=std_logic lab=XB}
C {lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 170 3 0 {name=l71 sig_type=std_logic lab=LT}
C {lab_pin.sym} 1020 200 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=N3
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 3 0 {name=l81 sig_type=std_logic lab=XA}
C {lab_pin.sym} 380 400 0 0 {name=l82 sig_type=std_logic lab=XA}
C {lab_pin.sym} 420 430 1 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=N4
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 3 0 {name=l85 sig_type=std_logic lab=XB}
C {lab_pin.sym} 580 400 0 0 {name=l86 sig_type=std_logic lab=XB}
C {lab_pin.sym} 620 430 1 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=N6
l=4u
w=0.565u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 3 0 {name=l89 sig_type=std_logic lab=XB}
C {lab_pin.sym} 780 400 0 0 {name=l90 sig_type=std_logic lab=XA}
C {lab_pin.sym} 820 430 1 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=N7
l=4u
w=0.565u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 3 0 {name=l93 sig_type=std_logic lab=XA}
C {lab_pin.sym} 980 400 0 0 {name=l94 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1020 430 1 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=N8
l=4u
w=0.42u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 3 0 {name=l97 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 630 1 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=N9
l=4u
w=0.42u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 3 0 {name=l101 sig_type=std_logic lab=O1}
C {lab_pin.sym} 180 600 0 0 {name=l102 sig_type=std_logic lab=XA}
C {lab_pin.sym} 220 630 1 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=P10
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 1 0 {name=l105 sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 600 0 0 {name=l106 sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 570 3 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=P11
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 1 0 {name=l109 sig_type=std_logic lab=O1}
C {lab_pin.sym} 580 600 0 0 {name=l110 sig_type=std_logic lab=DP}
C {lab_pin.sym} 620 570 3 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MIN
l=2u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 3 0 {name=l113 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=O1}
C {lab_pin.sym} 820 630 1 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MIP
l=2u
w=1.68u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 1 0 {name=l117 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 980 600 0 0 {name=l118 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1020 570 3 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 2 0 {name=l120 sig_type=std_logic lab=VDD}
