v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ladder_unit: one unit of the fine M-2M ladder, 4 equal series fingers of
w = 3 um, l = 20 um on one gate (l = 80 um in all; 20 um is the longest
length this project draws a gate), from A to B} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -130 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=B}
C {iopin.sym} -300 -70 0 0 {name=p4 lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M1
W=3
L=20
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
C {lab_pin.sym} 120 -30 3 0 {name=l1 sig_type=std_logic lab=X1}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 30 1 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 0 0 0 {name=M2
W=3
L=20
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
C {lab_pin.sym} 270 -30 3 0 {name=l5 sig_type=std_logic lab=X2}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 270 30 1 0 {name=l7 sig_type=std_logic lab=X1}
C {lab_pin.sym} 270 0 2 0 {name=l8 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
W=3
L=20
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
C {lab_pin.sym} 420 -30 3 0 {name=l9 sig_type=std_logic lab=X3}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 30 1 0 {name=l11 sig_type=std_logic lab=X2}
C {lab_pin.sym} 420 0 2 0 {name=l12 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 0 0 0 {name=M4
W=3
L=20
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
C {lab_pin.sym} 570 -30 3 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 530 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 570 30 1 0 {name=l15 sig_type=std_logic lab=X3}
C {lab_pin.sym} 570 0 2 0 {name=l16 sig_type=std_logic lab=BODY}
