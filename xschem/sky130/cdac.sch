v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cdac: the 6-bit coarse DAC. cs_array: 63 cascoded unit sinks of 0.25 uA in segments of
1, 2, 4, 8 units (C0..C3) and three thermometer segments of 16 (D16A on from code 16,
D16B from 32, D16C from 48). Each segment has one NMOS switch pair sized to it
(0.42 um a unit, at most 6.72 um): Bk = 1 sinks the segment from OUTP, BBk from OUTN.
Drivers: 3.3 V inverters for the complementary gates; the 2-to-3 decoder of C5, C4
from nor2 (code >= 16), inv (>= 32) and nand2 (>= 48).} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=VB}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=VC}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=VSS}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=C0}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=C1}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=C2}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=C3}
C {ipin.sym} -500 -60 0 0 {name=p9 lab=C4}
C {ipin.sym} -500 -30 0 0 {name=p10 lab=C5}
C {iopin.sym} -500 0 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -500 30 0 0 {name=p12 lab=OUTN}
C {cs_array.sym} -200 0 0 0 {name=XARRAY}
C {lab_pin.sym} -120 10 2 0 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} -120 30 2 0 {name=l2 sig_type=std_logic lab=VC}
C {lab_pin.sym} -120 50 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 70 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 10 0 0 {name=l5 sig_type=std_logic lab=D1}
C {lab_pin.sym} -280 30 0 0 {name=l6 sig_type=std_logic lab=D2}
C {lab_pin.sym} -280 50 0 0 {name=l7 sig_type=std_logic lab=D4}
C {lab_pin.sym} -280 70 0 0 {name=l8 sig_type=std_logic lab=D8}
C {lab_pin.sym} -280 90 0 0 {name=l9 sig_type=std_logic lab=D16A}
C {lab_pin.sym} -280 110 0 0 {name=l10 sig_type=std_logic lab=D16B}
C {lab_pin.sym} -280 130 0 0 {name=l11 sig_type=std_logic lab=D16C}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -100 0 0 {name=MSW0P
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -130 3 0 {name=l12 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 -100 0 0 {name=l13 sig_type=std_logic lab=B0}
C {lab_pin.sym} 120 -70 1 0 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 -100 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=MSW0N
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 70 3 0 {name=l16 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 80 100 0 0 {name=l17 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 120 130 1 0 {name=l18 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 100 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 -100 0 0 {name=MSW1P
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 270 -130 3 0 {name=l20 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 230 -100 0 0 {name=l21 sig_type=std_logic lab=B1}
C {lab_pin.sym} 270 -70 1 0 {name=l22 sig_type=std_logic lab=D2}
C {lab_pin.sym} 270 -100 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 100 0 0 {name=MSW1N
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 270 70 3 0 {name=l24 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 230 100 0 0 {name=l25 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 270 130 1 0 {name=l26 sig_type=std_logic lab=D2}
C {lab_pin.sym} 270 100 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MSW2P
W=1.68
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -130 3 0 {name=l28 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 -100 0 0 {name=l29 sig_type=std_logic lab=B2}
C {lab_pin.sym} 420 -70 1 0 {name=l30 sig_type=std_logic lab=D4}
C {lab_pin.sym} 420 -100 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MSW2N
W=1.68
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 70 3 0 {name=l32 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 100 0 0 {name=l33 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 420 130 1 0 {name=l34 sig_type=std_logic lab=D4}
C {lab_pin.sym} 420 100 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 -100 0 0 {name=MSW3P
W=3.36
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 570 -130 3 0 {name=l36 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 530 -100 0 0 {name=l37 sig_type=std_logic lab=B3}
C {lab_pin.sym} 570 -70 1 0 {name=l38 sig_type=std_logic lab=D8}
C {lab_pin.sym} 570 -100 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 100 0 0 {name=MSW3N
W=3.36
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 570 70 3 0 {name=l40 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 530 100 0 0 {name=l41 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 570 130 1 0 {name=l42 sig_type=std_logic lab=D8}
C {lab_pin.sym} 570 100 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=MSW4P
W=6.72
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -130 3 0 {name=l44 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 -100 0 0 {name=l45 sig_type=std_logic lab=B4}
C {lab_pin.sym} 720 -70 1 0 {name=l46 sig_type=std_logic lab=D16A}
C {lab_pin.sym} 720 -100 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MSW4N
W=6.72
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 70 3 0 {name=l48 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 100 0 0 {name=l49 sig_type=std_logic lab=BB4}
C {lab_pin.sym} 720 130 1 0 {name=l50 sig_type=std_logic lab=D16A}
C {lab_pin.sym} 720 100 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 -100 0 0 {name=MSW5P
W=6.72
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 870 -130 3 0 {name=l52 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 830 -100 0 0 {name=l53 sig_type=std_logic lab=B5}
C {lab_pin.sym} 870 -70 1 0 {name=l54 sig_type=std_logic lab=D16B}
C {lab_pin.sym} 870 -100 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 100 0 0 {name=MSW5N
W=6.72
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 870 70 3 0 {name=l56 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 830 100 0 0 {name=l57 sig_type=std_logic lab=BB5}
C {lab_pin.sym} 870 130 1 0 {name=l58 sig_type=std_logic lab=D16B}
C {lab_pin.sym} 870 100 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MSW6P
W=6.72
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 3 0 {name=l60 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 980 -100 0 0 {name=l61 sig_type=std_logic lab=B6}
C {lab_pin.sym} 1020 -70 1 0 {name=l62 sig_type=std_logic lab=D16C}
C {lab_pin.sym} 1020 -100 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MSW6N
W=6.72
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 70 3 0 {name=l64 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 100 0 0 {name=l65 sig_type=std_logic lab=BB6}
C {lab_pin.sym} 1020 130 1 0 {name=l66 sig_type=std_logic lab=D16C}
C {lab_pin.sym} 1020 100 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {inv.sym} 100 400 0 0 {name=XD0}
C {lab_pin.sym} 40 400 0 0 {name=l68 sig_type=std_logic lab=C0}
C {lab_pin.sym} 160 400 2 0 {name=l69 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 100 330 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 470 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {inv.sym} 300 400 0 0 {name=XD1}
C {lab_pin.sym} 240 400 0 0 {name=l72 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 360 400 2 0 {name=l73 sig_type=std_logic lab=B0}
C {lab_pin.sym} 300 330 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 470 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {inv.sym} 500 400 0 0 {name=XD2}
C {lab_pin.sym} 440 400 0 0 {name=l76 sig_type=std_logic lab=C1}
C {lab_pin.sym} 560 400 2 0 {name=l77 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 500 330 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 470 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {inv.sym} 700 400 0 0 {name=XD3}
C {lab_pin.sym} 640 400 0 0 {name=l80 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 760 400 2 0 {name=l81 sig_type=std_logic lab=B1}
C {lab_pin.sym} 700 330 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 470 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {inv.sym} 900 400 0 0 {name=XD4}
C {lab_pin.sym} 840 400 0 0 {name=l84 sig_type=std_logic lab=C2}
C {lab_pin.sym} 960 400 2 0 {name=l85 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 900 330 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 470 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {inv.sym} 1100 400 0 0 {name=XD5}
C {lab_pin.sym} 1040 400 0 0 {name=l88 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1160 400 2 0 {name=l89 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1100 330 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 470 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {inv.sym} 1300 400 0 0 {name=XD6}
C {lab_pin.sym} 1240 400 0 0 {name=l92 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1360 400 2 0 {name=l93 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 1300 330 2 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 470 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {inv.sym} 100 600 0 0 {name=XD7}
C {lab_pin.sym} 40 600 0 0 {name=l96 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 160 600 2 0 {name=l97 sig_type=std_logic lab=B3}
C {lab_pin.sym} 100 530 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 670 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {nor2.sym} 300 600 0 0 {name=XD8}
C {lab_pin.sym} 240 580 0 0 {name=l100 sig_type=std_logic lab=C4}
C {lab_pin.sym} 240 620 0 0 {name=l101 sig_type=std_logic lab=C5}
C {lab_pin.sym} 360 600 2 0 {name=l102 sig_type=std_logic lab=BB4}
C {lab_pin.sym} 300 530 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 670 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {inv.sym} 500 600 0 0 {name=XD9}
C {lab_pin.sym} 440 600 0 0 {name=l105 sig_type=std_logic lab=BB4}
C {lab_pin.sym} 560 600 2 0 {name=l106 sig_type=std_logic lab=B4}
C {lab_pin.sym} 500 530 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 670 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {inv.sym} 700 600 0 0 {name=XD10}
C {lab_pin.sym} 640 600 0 0 {name=l109 sig_type=std_logic lab=C5}
C {lab_pin.sym} 760 600 2 0 {name=l110 sig_type=std_logic lab=BB5}
C {lab_pin.sym} 700 530 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 670 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {inv.sym} 900 600 0 0 {name=XD11}
C {lab_pin.sym} 840 600 0 0 {name=l113 sig_type=std_logic lab=BB5}
C {lab_pin.sym} 960 600 2 0 {name=l114 sig_type=std_logic lab=B5}
C {lab_pin.sym} 900 530 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 670 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {nand2.sym} 1100 600 0 0 {name=XD12}
C {lab_pin.sym} 1040 580 0 0 {name=l117 sig_type=std_logic lab=C4}
C {lab_pin.sym} 1040 620 0 0 {name=l118 sig_type=std_logic lab=C5}
C {lab_pin.sym} 1160 600 2 0 {name=l119 sig_type=std_logic lab=BB6}
C {lab_pin.sym} 1100 530 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 670 2 0 {name=l121 sig_type=std_logic lab=VSS}
C {inv.sym} 1300 600 0 0 {name=XD13}
C {lab_pin.sym} 1240 600 0 0 {name=l122 sig_type=std_logic lab=BB6}
C {lab_pin.sym} 1360 600 2 0 {name=l123 sig_type=std_logic lab=B6}
C {lab_pin.sym} 1300 530 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 670 2 0 {name=l125 sig_type=std_logic lab=VSS}
