v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cs_unit: one unit current sink, cascoded
Iu = 0.25 uA at about 0.36 V overdrive (Vth about 0.80 V at tt; make sizing)
W = 0.84 um so that a half-width unit (0.42 um) is still within the models' width bins
L = 20 um on M1 is the longest length the kit's model bins cover (combined models)} -260 -230 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M2
W=0.84
L=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=M1
W=0.84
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
