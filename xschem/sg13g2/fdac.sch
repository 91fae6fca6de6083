v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {fdac: the 8-bit fine DAC. The ladder's leg for bit b (F7 the MSB, leg T1) is steered by
one NMOS switch pair: FB = 1 to OUTP, FBB = 1 to OUTN; the termination's current goes
to OUTN through MSWT, always on, alike to the pairs. Leg ends: every switch is on in
its linear region, alike in all legs (w = 0.84 um), so a leg's end sits at its output less
at most about 3 mV (by hand: the MSB's 0.33 uA through about 10 kOhm); with OUTP = OUTN
all ends sit within that of one potential. Where OUTP and OUTN part during a search a leg's end follows its output; the
ladder's top fingers are saturated there, so a leg's share moves little with it: leg 1's
share moves 60 to 66 ppm per volt of its end (make sizing, benches/sizing/ladder_sg13g2.spice,
three corners): at most 0.001 % over the 0.1 V or less that the outputs part by in the
fine search, against the 0.39 % that would close the 127 to 128 step.
Drivers: two 3.3 V inverters a bit, as for the coarse switches.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VG}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VDD}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=F0}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=F1}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=F2}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=F3}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=F4}
C {ipin.sym} -500 -60 0 0 {name=p9 lab=F5}
C {ipin.sym} -500 -30 0 0 {name=p10 lab=F6}
C {ipin.sym} -500 0 0 0 {name=p11 lab=F7}
C {iopin.sym} -500 30 0 0 {name=p12 lab=OUTP}
C {iopin.sym} -500 60 0 0 {name=p13 lab=OUTN}
C {ladder.sym} -200 0 0 0 {name=XLADDER}
C {lab_pin.sym} -280 10 0 0 {name=l1 sig_type=std_logic lab=VG}
C {lab_pin.sym} -280 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 50 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 170 2 0 {name=l4 sig_type=std_logic lab=TT}
C {lab_pin.sym} -120 10 2 0 {name=l5 sig_type=std_logic lab=T1}
C {lab_pin.sym} -120 30 2 0 {name=l6 sig_type=std_logic lab=T2}
C {lab_pin.sym} -120 50 2 0 {name=l7 sig_type=std_logic lab=T3}
C {lab_pin.sym} -120 70 2 0 {name=l8 sig_type=std_logic lab=T4}
C {lab_pin.sym} -120 90 2 0 {name=l9 sig_type=std_logic lab=T5}
C {lab_pin.sym} -120 110 2 0 {name=l10 sig_type=std_logic lab=T6}
C {lab_pin.sym} -120 130 2 0 {name=l11 sig_type=std_logic lab=T7}
C {lab_pin.sym} -120 150 2 0 {name=l12 sig_type=std_logic lab=T8}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -100 0 0 {name=MSW7P
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 -130 3 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 230 -100 0 0 {name=l14 sig_type=std_logic lab=FB7}
C {lab_pin.sym} 270 -70 1 0 {name=l15 sig_type=std_logic lab=T1}
C {lab_pin.sym} 270 -100 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 100 0 0 {name=MSW7N
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 70 3 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 230 100 0 0 {name=l18 sig_type=std_logic lab=FBB7}
C {lab_pin.sym} 270 130 1 0 {name=l19 sig_type=std_logic lab=T1}
C {lab_pin.sym} 270 100 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MSW6P
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 3 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 -100 0 0 {name=l22 sig_type=std_logic lab=FB6}
C {lab_pin.sym} 420 -70 1 0 {name=l23 sig_type=std_logic lab=T2}
C {lab_pin.sym} 420 -100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MSW6N
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 3 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 100 0 0 {name=l26 sig_type=std_logic lab=FBB6}
C {lab_pin.sym} 420 130 1 0 {name=l27 sig_type=std_logic lab=T2}
C {lab_pin.sym} 420 100 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -100 0 0 {name=MSW5P
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 -130 3 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 530 -100 0 0 {name=l30 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 570 -70 1 0 {name=l31 sig_type=std_logic lab=T3}
C {lab_pin.sym} 570 -100 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 100 0 0 {name=MSW5N
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 70 3 0 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 530 100 0 0 {name=l34 sig_type=std_logic lab=FBB5}
C {lab_pin.sym} 570 130 1 0 {name=l35 sig_type=std_logic lab=T3}
C {lab_pin.sym} 570 100 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MSW4P
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -130 3 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 -100 0 0 {name=l38 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 720 -70 1 0 {name=l39 sig_type=std_logic lab=T4}
C {lab_pin.sym} 720 -100 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MSW4N
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 3 0 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 100 0 0 {name=l42 sig_type=std_logic lab=FBB4}
C {lab_pin.sym} 720 130 1 0 {name=l43 sig_type=std_logic lab=T4}
C {lab_pin.sym} 720 100 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -100 0 0 {name=MSW3P
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -130 3 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 830 -100 0 0 {name=l46 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 870 -70 1 0 {name=l47 sig_type=std_logic lab=T5}
C {lab_pin.sym} 870 -100 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 100 0 0 {name=MSW3N
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 70 3 0 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 830 100 0 0 {name=l50 sig_type=std_logic lab=FBB3}
C {lab_pin.sym} 870 130 1 0 {name=l51 sig_type=std_logic lab=T5}
C {lab_pin.sym} 870 100 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MSW2P
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 3 0 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 980 -100 0 0 {name=l54 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 1020 -70 1 0 {name=l55 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1020 -100 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MSW2N
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 3 0 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 100 0 0 {name=l58 sig_type=std_logic lab=FBB2}
C {lab_pin.sym} 1020 130 1 0 {name=l59 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1020 100 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -100 0 0 {name=MSW1P
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -130 3 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1130 -100 0 0 {name=l62 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 1170 -70 1 0 {name=l63 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1170 -100 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 100 0 0 {name=MSW1N
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 70 3 0 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1130 100 0 0 {name=l66 sig_type=std_logic lab=FBB1}
C {lab_pin.sym} 1170 130 1 0 {name=l67 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1170 100 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MSW0P
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -130 3 0 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1280 -100 0 0 {name=l70 sig_type=std_logic lab=FB0}
C {lab_pin.sym} 1320 -70 1 0 {name=l71 sig_type=std_logic lab=T8}
C {lab_pin.sym} 1320 -100 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MSW0N
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 70 3 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1280 100 0 0 {name=l74 sig_type=std_logic lab=FBB0}
C {lab_pin.sym} 1320 130 1 0 {name=l75 sig_type=std_logic lab=T8}
C {lab_pin.sym} 1320 100 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 100 0 0 {name=MSWT
l=0.45u
w=0.84u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1470 70 3 0 {name=l77 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1430 100 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 130 1 0 {name=l79 sig_type=std_logic lab=TT}
C {lab_pin.sym} 1470 100 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {inv.sym} 100 400 0 0 {name=XD0}
C {lab_pin.sym} 40 400 0 0 {name=l81 sig_type=std_logic lab=F0}
C {lab_pin.sym} 160 400 2 0 {name=l82 sig_type=std_logic lab=FBB0}
C {lab_pin.sym} 100 330 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 470 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {inv.sym} 300 400 0 0 {name=XD1}
C {lab_pin.sym} 240 400 0 0 {name=l85 sig_type=std_logic lab=FBB0}
C {lab_pin.sym} 360 400 2 0 {name=l86 sig_type=std_logic lab=FB0}
C {lab_pin.sym} 300 330 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 470 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {inv.sym} 500 400 0 0 {name=XD2}
C {lab_pin.sym} 440 400 0 0 {name=l89 sig_type=std_logic lab=F1}
C {lab_pin.sym} 560 400 2 0 {name=l90 sig_type=std_logic lab=FBB1}
C {lab_pin.sym} 500 330 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 470 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {inv.sym} 700 400 0 0 {name=XD3}
C {lab_pin.sym} 640 400 0 0 {name=l93 sig_type=std_logic lab=FBB1}
C {lab_pin.sym} 760 400 2 0 {name=l94 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 700 330 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 470 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {inv.sym} 900 400 0 0 {name=XD4}
C {lab_pin.sym} 840 400 0 0 {name=l97 sig_type=std_logic lab=F2}
C {lab_pin.sym} 960 400 2 0 {name=l98 sig_type=std_logic lab=FBB2}
C {lab_pin.sym} 900 330 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 470 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {inv.sym} 1100 400 0 0 {name=XD5}
C {lab_pin.sym} 1040 400 0 0 {name=l101 sig_type=std_logic lab=FBB2}
C {lab_pin.sym} 1160 400 2 0 {name=l102 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 1100 330 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 470 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {inv.sym} 1300 400 0 0 {name=XD6}
C {lab_pin.sym} 1240 400 0 0 {name=l105 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1360 400 2 0 {name=l106 sig_type=std_logic lab=FBB3}
C {lab_pin.sym} 1300 330 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 470 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {inv.sym} 1500 400 0 0 {name=XD7}
C {lab_pin.sym} 1440 400 0 0 {name=l109 sig_type=std_logic lab=FBB3}
C {lab_pin.sym} 1560 400 2 0 {name=l110 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 1500 330 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 470 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {inv.sym} 100 600 0 0 {name=XD8}
C {lab_pin.sym} 40 600 0 0 {name=l113 sig_type=std_logic lab=F4}
C {lab_pin.sym} 160 600 2 0 {name=l114 sig_type=std_logic lab=FBB4}
C {lab_pin.sym} 100 530 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 670 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {inv.sym} 300 600 0 0 {name=XD9}
C {lab_pin.sym} 240 600 0 0 {name=l117 sig_type=std_logic lab=FBB4}
C {lab_pin.sym} 360 600 2 0 {name=l118 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 300 530 2 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 670 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {inv.sym} 500 600 0 0 {name=XD10}
C {lab_pin.sym} 440 600 0 0 {name=l121 sig_type=std_logic lab=F5}
C {lab_pin.sym} 560 600 2 0 {name=l122 sig_type=std_logic lab=FBB5}
C {lab_pin.sym} 500 530 2 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 670 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {inv.sym} 700 600 0 0 {name=XD11}
C {lab_pin.sym} 640 600 0 0 {name=l125 sig_type=std_logic lab=FBB5}
C {lab_pin.sym} 760 600 2 0 {name=l126 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 700 530 2 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 670 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {inv.sym} 900 600 0 0 {name=XD12}
C {lab_pin.sym} 840 600 0 0 {name=l129 sig_type=std_logic lab=F6}
C {lab_pin.sym} 960 600 2 0 {name=l130 sig_type=std_logic lab=FBB6}
C {lab_pin.sym} 900 530 2 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 670 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {inv.sym} 1100 600 0 0 {name=XD13}
C {lab_pin.sym} 1040 600 0 0 {name=l133 sig_type=std_logic lab=FBB6}
C {lab_pin.sym} 1160 600 2 0 {name=l134 sig_type=std_logic lab=FB6}
C {lab_pin.sym} 1100 530 2 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 670 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {inv.sym} 1300 600 0 0 {name=XD14}
C {lab_pin.sym} 1240 600 0 0 {name=l137 sig_type=std_logic lab=F7}
C {lab_pin.sym} 1360 600 2 0 {name=l138 sig_type=std_logic lab=FBB7}
C {lab_pin.sym} 1300 530 2 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 670 2 0 {name=l140 sig_type=std_logic lab=VSS}
C {inv.sym} 1500 600 0 0 {name=XD15}
C {lab_pin.sym} 1440 600 0 0 {name=l141 sig_type=std_logic lab=FBB7}
C {lab_pin.sym} 1560 600 2 0 {name=l142 sig_type=std_logic lab=FB7}
C {lab_pin.sym} 1500 530 2 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 670 2 0 {name=l144 sig_type=std_logic lab=VSS}
