v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nand2: two-input NAND: NMOS in series (A at VSS), PMOS in parallel, 3.3 V nfet/pfet_g5v0d10v5
NMOS W = 0.84 um, PMOS W = 1.68 um, L = 0.5 um (designs/trim/sizing_sky130.toml)
a code driver or decoder gate of the coarse DAC: it drives static switch gates} -300 -330 0 0 0.3 0.3 {}
N 20 -110 20 -90 {lab=VDD}
N -40 -60 -20 -60 {lab=A}
N 20 -30 20 -10 {lab=Y}
N 20 -60 40 -60 {lab=VDD}
N 160 -110 160 -90 {lab=VDD}
N 100 -60 120 -60 {lab=B}
N 160 -30 160 -10 {lab=Y}
N 160 -60 180 -60 {lab=VDD}
N 20 10 20 30 {lab=Y}
N -40 60 -20 60 {lab=B}
N 20 90 20 110 {lab=x}
N 20 60 40 60 {lab=VSS}
N 20 130 20 150 {lab=x}
N -40 180 -20 180 {lab=A}
N 20 210 20 230 {lab=VSS}
N 20 180 40 180 {lab=VSS}
C {ipin.sym} -280 -120 0 0 {name=p1 lab=A}
C {ipin.sym} -280 -80 0 0 {name=p2 lab=B}
C {opin.sym} -280 -40 0 0 {name=p3 lab=Y}
C {iopin.sym} -280 0 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 40 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 20 -110 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -60 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -10 1 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 40 -60 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -110 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 160 -10 1 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -60 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 10 3 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} -40 60 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 110 1 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 40 60 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 3 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} -40 180 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 230 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 180 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MP1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -60 0 0 {name=MP2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 180 0 0 {name=MN1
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
