v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cs_ref: the bias reference, 3 x 3 units of cs_unit's size in a ring of dummies
REF: 4 units whose drains the bias joins to VB (IREF in)
FL: the fine leg, 5 units whose drains sink 1.25 uA from the fine mirror's diode
XDUM: 16 ring dummies, drains tied to VS; bodies on the guard ring GR} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=REF}
C {ipin.sym} -300 -130 0 0 {name=p2 lab=VB}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=VC}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=VS}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=GR}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=FL}
C {cs_unit.sym} 0 0 0 0 {name=XREF[3:0]}
C {lab_pin.sym} 0 -70 2 0 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=VB}
C {lab_pin.sym} -60 -20 0 0 {name=l3 sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 70 2 0 {name=l4 sig_type=std_logic lab=VS}
C {lab_pin.sym} 60 0 2 0 {name=l5 sig_type=std_logic lab=GR}
C {cs_unit.sym} 200 0 0 0 {name=XDUM[15:0]}
C {lab_pin.sym} 200 -70 2 0 {name=l6 sig_type=std_logic lab=VS}
C {lab_pin.sym} 140 20 0 0 {name=l7 sig_type=std_logic lab=VB}
C {lab_pin.sym} 140 -20 0 0 {name=l8 sig_type=std_logic lab=VC}
C {lab_pin.sym} 200 70 2 0 {name=l9 sig_type=std_logic lab=VS}
C {lab_pin.sym} 260 0 2 0 {name=l10 sig_type=std_logic lab=GR}
C {cs_unit.sym} 400 0 0 0 {name=XFL[4:0]}
C {lab_pin.sym} 400 -70 2 0 {name=l11 sig_type=std_logic lab=FL}
C {lab_pin.sym} 340 20 0 0 {name=l12 sig_type=std_logic lab=VB}
C {lab_pin.sym} 340 -20 0 0 {name=l13 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 70 2 0 {name=l14 sig_type=std_logic lab=VS}
C {lab_pin.sym} 460 0 2 0 {name=l15 sig_type=std_logic lab=GR}
