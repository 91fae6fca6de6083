v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias: IREF (1 uA) flows into VB, the drains of the reference cs_ref (4 units,
a diode at the cascode's drain); the array's units copy 0.25 uA each.
VC: the cascode gate, from the diode MVC fed with about 1 uA by the PMOS mirror
MP1/MP2 from the leg MLEG (4 units wide) on VB; it keeps the units' current
sources at Vds = 0.47 to 0.65 V over the corners (sizing table).
PF: the fine leg FL of cs_ref (5 cascoded units, 1.25 uA) into the diode MPF1;
IF: MPF2 (1:1, l = 20 um) sources that current into the fine ladder's bias diode
IC: MPC (1:1 with MPF1, w 8 um, l = 20 um) sources a copy of the fine leg's 5 Iu (1.25 uA)
into the comparator's IB} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VB}
C {opin.sym} -300 -130 0 0 {name=p2 lab=VC}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=VSS}
C {cs_ref.sym} 0 0 0 0 {name=XREF}
C {lab_pin.sym} 80 10 2 0 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} 80 30 2 0 {name=l1f sig_type=std_logic lab=PF}
C {lab_pin.sym} -80 10 0 0 {name=l2 sig_type=std_logic lab=VB}
C {lab_pin.sym} -80 30 0 0 {name=l3 sig_type=std_logic lab=VC}
C {lab_pin.sym} -80 50 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 70 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MLEG
l=20u
w=3.36u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 3 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=VB}
C {lab_pin.sym} 320 30 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MVC
l=20u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 3 0 {name=l10 sig_type=std_logic lab=VC}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=VC}
C {lab_pin.sym} 520 30 1 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP1
l=4u
w=0.84u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -170 3 0 {name=l14 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 -200 0 0 {name=l15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 320 -230 1 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -200 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MP2
l=4u
w=0.84u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -170 3 0 {name=l18 sig_type=std_logic lab=VC}
C {lab_pin.sym} 480 -200 0 0 {name=l19 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 -230 1 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -200 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {opin.sym} -300 -40 0 0 {name=p11 lab=IF}
C {opin.sym} -300 -10 0 0 {name=p12 lab=IC}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MPF1
l=20u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -170 3 0 {name=l101 sig_type=std_logic lab=PF}
C {lab_pin.sym} 680 -200 0 0 {name=l102 sig_type=std_logic lab=PF}
C {lab_pin.sym} 720 -230 1 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -200 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MPF2
l=20u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -170 3 0 {name=l105 sig_type=std_logic lab=IF}
C {lab_pin.sym} 880 -200 0 0 {name=l106 sig_type=std_logic lab=PF}
C {lab_pin.sym} 920 -230 1 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -200 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MPC
l=20u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -170 3 0 {name=l109 sig_type=std_logic lab=IC}
C {lab_pin.sym} 1080 -200 0 0 {name=l110 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1120 -230 1 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -200 2 0 {name=l112 sig_type=std_logic lab=VDD}
