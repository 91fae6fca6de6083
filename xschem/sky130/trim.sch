v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {trim: the two-level offset trim of the fully differential in-amp, as built so far:
bias, the coarse DAC (cdac), the fine DAC (fdac) and the comparator (comp). IREF: 1 uA in.
C5..C0: the coarse code, F7..F0 the fine code (3.3 V logic); a 1 sinks the bit's current
from OUTP, a 0 from OUTN. comp, biased from bias's IC (1.25 uA), reads OUTP against OUTN:
CMP = 1 when V(OUTP) > V(OUTN). The SAR joins later.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=C0}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=C1}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=C2}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=C3}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=C4}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=C5}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=F0}
C {ipin.sym} -400 0 0 0 {name=p11 lab=F1}
C {ipin.sym} -400 30 0 0 {name=p12 lab=F2}
C {ipin.sym} -400 60 0 0 {name=p13 lab=F3}
C {ipin.sym} -400 90 0 0 {name=p14 lab=F4}
C {ipin.sym} -400 120 0 0 {name=p15 lab=F5}
C {ipin.sym} -400 150 0 0 {name=p16 lab=F6}
C {ipin.sym} -400 180 0 0 {name=p17 lab=F7}
C {iopin.sym} -400 210 0 0 {name=p18 lab=OUTP}
C {iopin.sym} -400 240 0 0 {name=p19 lab=OUTN}
C {opin.sym} -400 270 0 0 {name=p20 lab=CMP}
C {bias.sym} 0 0 0 0 {name=XBIAS}
C {lab_pin.sym} -80 10 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 10 2 0 {name=l2 sig_type=std_logic lab=VC}
C {lab_pin.sym} 80 30 2 0 {name=l3 sig_type=std_logic lab=VG}
C {lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 50 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 50 2 0 {name=l31 sig_type=std_logic lab=IC}
C {cdac.sym} 300 0 0 0 {name=XCDAC}
C {lab_pin.sym} 220 10 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 50 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 70 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 10 2 0 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 30 2 0 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 90 0 0 {name=l12 sig_type=std_logic lab=C0}
C {lab_pin.sym} 220 110 0 0 {name=l13 sig_type=std_logic lab=C1}
C {lab_pin.sym} 220 130 0 0 {name=l14 sig_type=std_logic lab=C2}
C {lab_pin.sym} 220 150 0 0 {name=l15 sig_type=std_logic lab=C3}
C {lab_pin.sym} 220 170 0 0 {name=l16 sig_type=std_logic lab=C4}
C {lab_pin.sym} 220 190 0 0 {name=l17 sig_type=std_logic lab=C5}
C {fdac.sym} 600 0 0 0 {name=XFDAC}
C {lab_pin.sym} 520 10 0 0 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 520 30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 50 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 10 2 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 30 2 0 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 70 0 0 {name=l23 sig_type=std_logic lab=F0}
C {lab_pin.sym} 520 90 0 0 {name=l24 sig_type=std_logic lab=F1}
C {lab_pin.sym} 520 110 0 0 {name=l25 sig_type=std_logic lab=F2}
C {lab_pin.sym} 520 130 0 0 {name=l26 sig_type=std_logic lab=F3}
C {lab_pin.sym} 520 150 0 0 {name=l27 sig_type=std_logic lab=F4}
C {lab_pin.sym} 520 170 0 0 {name=l28 sig_type=std_logic lab=F5}
C {lab_pin.sym} 520 190 0 0 {name=l29 sig_type=std_logic lab=F6}
C {lab_pin.sym} 520 210 0 0 {name=l30 sig_type=std_logic lab=F7}
C {comp.sym} 900 0 0 0 {name=XCOMP}
C {lab_pin.sym} 820 10 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 50 0 0 {name=l34 sig_type=std_logic lab=IC}
C {lab_pin.sym} 820 70 0 0 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 90 0 0 {name=l36 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 10 2 0 {name=l37 sig_type=std_logic lab=CMP}
