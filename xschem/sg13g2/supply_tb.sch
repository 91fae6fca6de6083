v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {supply bench: the block's settled current in every state it can rest in (architecture
section 2), on the extracted trim at vdd = 3.6 V (the rows' at).
idd = I(VDD) + I(IREF) + I(OUTP) + I(OUTN), each into the block: VDD feeds the block alone,
IREF (1 uA) comes from a rail of its own (VIR) through the ammeter VMI, and the outputs
are driven by EP and EN (vcvs on VCM = vdd/2, V(OUTP) - V(OUTN) = V(VD)) through the
ammeters VMP and VMN, the amplifier's side of the DAC's steering. CL: 50 fF on CMP.
One DC sweep of VSW over the points 0 to 305, each point continued from the last (this
kit's mode does so), which BVD maps to V(VD) and BC5, BF7 to the code: 0, +50 mV at the
mid code (C = 32, F = 128); 1 to 151, +15 mV to -15 mV in steps of 0.2 mV; 152, -50 mV;
153 to 303, -15 mV to +15 mV; 304 and 305, +50 mV and -50 mV at the code zero (C = 0,
F = 0). +-50 mV are OUTP and OUTN at VCM + 25 mV and VCM - 25 mV, then swapped; the two
runs of +-15 mV read the comparator's band, each point holding its state up to each edge
(third review, T-6).
The deck writes supply.txt; python3 -m neptrim measure supply prints idd_ua (the largest
static reading or band point with CMP within 0.1 V of a rail), each reading by name and
the trip points seen in the band.} -400 -700 0 0 0.3 0.3 {}
C {vsource.sym} -500 300 0 0 {name=VDD value='vdd'}
C {lab_pin.sym} -500 270 3 0 {name=lVDDt sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 330 1 0 {name=lVDDb sig_type=std_logic lab=GND}
C {vsource.sym} -400 300 0 0 {name=VSS value=0}
C {lab_pin.sym} -400 270 3 0 {name=lVSSt sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 330 1 0 {name=lVSSb sig_type=std_logic lab=GND}
C {vsource.sym} -300 300 0 0 {name=VIR value='vdd'}
C {lab_pin.sym} -300 270 3 0 {name=lVIRt sig_type=std_logic lab=VIR}
C {lab_pin.sym} -300 330 1 0 {name=lVIRb sig_type=std_logic lab=GND}
C {isource.sym} -200 300 0 0 {name=IREF value=1u}
C {lab_pin.sym} -200 270 3 0 {name=lIREFt sig_type=std_logic lab=VIR}
C {lab_pin.sym} -200 330 1 0 {name=lIREFb sig_type=std_logic lab=IREFM}
C {vsource.sym} -100 300 0 0 {name=VMI value=0}
C {lab_pin.sym} -100 270 3 0 {name=lVMIt sig_type=std_logic lab=IREFM}
C {lab_pin.sym} -100 330 1 0 {name=lVMIb sig_type=std_logic lab=IREF}
C {vsource.sym} 0 300 0 0 {name=VCM value='vdd/2'}
C {lab_pin.sym} 0 270 3 0 {name=lVCMt sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 330 1 0 {name=lVCMb sig_type=std_logic lab=GND}
C {vcvs.sym} 150 300 0 0 {name=EP value=0.5}
C {lab_pin.sym} 150 270 3 0 {name=lEPt sig_type=std_logic lab=OPS}
C {lab_pin.sym} 150 330 1 0 {name=lEPb sig_type=std_logic lab=VCM}
C {lab_pin.sym} 110 280 0 0 {name=lEPp sig_type=std_logic lab=VD}
C {lab_pin.sym} 110 320 0 0 {name=lEPn sig_type=std_logic lab=GND}
C {vcvs.sym} 300 300 0 0 {name=EN value=-0.5}
C {lab_pin.sym} 300 270 3 0 {name=lENt sig_type=std_logic lab=ONS}
C {lab_pin.sym} 300 330 1 0 {name=lENb sig_type=std_logic lab=VCM}
C {lab_pin.sym} 260 280 0 0 {name=lENp sig_type=std_logic lab=VD}
C {lab_pin.sym} 260 320 0 0 {name=lENn sig_type=std_logic lab=GND}
C {vsource.sym} 400 300 0 0 {name=VMP value=0}
C {lab_pin.sym} 400 270 3 0 {name=lVMPt sig_type=std_logic lab=OPS}
C {lab_pin.sym} 400 330 1 0 {name=lVMPb sig_type=std_logic lab=OUTP}
C {vsource.sym} 500 300 0 0 {name=VMN value=0}
C {lab_pin.sym} 500 270 3 0 {name=lVMNt sig_type=std_logic lab=ONS}
C {lab_pin.sym} 500 330 1 0 {name=lVMNb sig_type=std_logic lab=OUTN}
C {capa.sym} 600 300 0 0 {name=CL value=50f m=1}
C {lab_pin.sym} 600 270 3 0 {name=lCLt sig_type=std_logic lab=CMP}
C {lab_pin.sym} 600 330 1 0 {name=lCLb sig_type=std_logic lab=GND}
C {gnd.sym} -500 400 0 0 {name=l0 lab=GND}
C {trim.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 10 0 0 {name=lp0 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 30 0 0 {name=lp1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 50 0 0 {name=lp2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 70 0 0 {name=lp3 sig_type=std_logic lab=C0}
C {lab_pin.sym} -80 90 0 0 {name=lp4 sig_type=std_logic lab=C1}
C {lab_pin.sym} -80 110 0 0 {name=lp5 sig_type=std_logic lab=C2}
C {lab_pin.sym} -80 130 0 0 {name=lp6 sig_type=std_logic lab=C3}
C {lab_pin.sym} -80 150 0 0 {name=lp7 sig_type=std_logic lab=C4}
C {lab_pin.sym} -80 170 0 0 {name=lp8 sig_type=std_logic lab=C5}
C {lab_pin.sym} -80 190 0 0 {name=lp9 sig_type=std_logic lab=F0}
C {lab_pin.sym} -80 210 0 0 {name=lp10 sig_type=std_logic lab=F1}
C {lab_pin.sym} -80 230 0 0 {name=lp11 sig_type=std_logic lab=F2}
C {lab_pin.sym} -80 250 0 0 {name=lp12 sig_type=std_logic lab=F3}
C {lab_pin.sym} -80 270 0 0 {name=lp13 sig_type=std_logic lab=F4}
C {lab_pin.sym} -80 290 0 0 {name=lp14 sig_type=std_logic lab=F5}
C {lab_pin.sym} -80 310 0 0 {name=lp15 sig_type=std_logic lab=F6}
C {lab_pin.sym} -80 330 0 0 {name=lp16 sig_type=std_logic lab=F7}
C {lab_pin.sym} 80 10 2 0 {name=rp0 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 30 2 0 {name=rp1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 80 50 2 0 {name=rp2 sig_type=std_logic lab=CMP}
C {vsource.sym} -500 500 0 0 {name=VSW value=0}
C {lab_pin.sym} -500 470 3 0 {name=lVSWt sig_type=std_logic lab=SW}
C {lab_pin.sym} -500 530 1 0 {name=lVSWb sig_type=std_logic lab=GND}
C {bsource.sym} -400 500 0 0 {name=BVD VAR=V FUNC="pwl(V(SW), 0,0.05, 1,0.015, 151,-0.015, 152,-0.05, 153,-0.015, 303,0.015, 304,0.05, 305,-0.05)"}
C {lab_pin.sym} -400 470 3 0 {name=lBVDt sig_type=std_logic lab=VD}
C {lab_pin.sym} -400 530 1 0 {name=lBVDb sig_type=std_logic lab=GND}
C {vsource.sym} -500 700 0 0 {name=VC0 value=0}
C {lab_pin.sym} -500 670 3 0 {name=lVC0t sig_type=std_logic lab=C0}
C {lab_pin.sym} -500 730 1 0 {name=lVC0b sig_type=std_logic lab=GND}
C {vsource.sym} -400 700 0 0 {name=VC1 value=0}
C {lab_pin.sym} -400 670 3 0 {name=lVC1t sig_type=std_logic lab=C1}
C {lab_pin.sym} -400 730 1 0 {name=lVC1b sig_type=std_logic lab=GND}
C {vsource.sym} -300 700 0 0 {name=VC2 value=0}
C {lab_pin.sym} -300 670 3 0 {name=lVC2t sig_type=std_logic lab=C2}
C {lab_pin.sym} -300 730 1 0 {name=lVC2b sig_type=std_logic lab=GND}
C {vsource.sym} -200 700 0 0 {name=VC3 value=0}
C {lab_pin.sym} -200 670 3 0 {name=lVC3t sig_type=std_logic lab=C3}
C {lab_pin.sym} -200 730 1 0 {name=lVC3b sig_type=std_logic lab=GND}
C {vsource.sym} -100 700 0 0 {name=VC4 value=0}
C {lab_pin.sym} -100 670 3 0 {name=lVC4t sig_type=std_logic lab=C4}
C {lab_pin.sym} -100 730 1 0 {name=lVC4b sig_type=std_logic lab=GND}
C {bsource.sym} 0 700 0 0 {name=BC5 VAR=V FUNC="V(VDD) * pwl(V(SW), 0,1, 303,1, 304,0, 305,0)"}
C {lab_pin.sym} 0 670 3 0 {name=lBC5t sig_type=std_logic lab=C5}
C {lab_pin.sym} 0 730 1 0 {name=lBC5b sig_type=std_logic lab=GND}
C {vsource.sym} 100 700 0 0 {name=VF0 value=0}
C {lab_pin.sym} 100 670 3 0 {name=lVF0t sig_type=std_logic lab=F0}
C {lab_pin.sym} 100 730 1 0 {name=lVF0b sig_type=std_logic lab=GND}
C {vsource.sym} 200 700 0 0 {name=VF1 value=0}
C {lab_pin.sym} 200 670 3 0 {name=lVF1t sig_type=std_logic lab=F1}
C {lab_pin.sym} 200 730 1 0 {name=lVF1b sig_type=std_logic lab=GND}
C {vsource.sym} 300 700 0 0 {name=VF2 value=0}
C {lab_pin.sym} 300 670 3 0 {name=lVF2t sig_type=std_logic lab=F2}
C {lab_pin.sym} 300 730 1 0 {name=lVF2b sig_type=std_logic lab=GND}
C {vsource.sym} 400 700 0 0 {name=VF3 value=0}
C {lab_pin.sym} 400 670 3 0 {name=lVF3t sig_type=std_logic lab=F3}
C {lab_pin.sym} 400 730 1 0 {name=lVF3b sig_type=std_logic lab=GND}
C {vsource.sym} 500 700 0 0 {name=VF4 value=0}
C {lab_pin.sym} 500 670 3 0 {name=lVF4t sig_type=std_logic lab=F4}
C {lab_pin.sym} 500 730 1 0 {name=lVF4b sig_type=std_logic lab=GND}
C {vsource.sym} 600 700 0 0 {name=VF5 value=0}
C {lab_pin.sym} 600 670 3 0 {name=lVF5t sig_type=std_logic lab=F5}
C {lab_pin.sym} 600 730 1 0 {name=lVF5b sig_type=std_logic lab=GND}
C {vsource.sym} 700 700 0 0 {name=VF6 value=0}
C {lab_pin.sym} 700 670 3 0 {name=lVF6t sig_type=std_logic lab=F6}
C {lab_pin.sym} 700 730 1 0 {name=lVF6b sig_type=std_logic lab=GND}
C {bsource.sym} 800 700 0 0 {name=BF7 VAR=V FUNC="V(VDD) * pwl(V(SW), 0,1, 303,1, 304,0, 305,0)"}
C {lab_pin.sym} 800 670 3 0 {name=lBF7t sig_type=std_logic lab=F7}
C {lab_pin.sym} 800 730 1 0 {name=lBF7b sig_type=std_logic lab=GND}
C {code_shown.sym} 300 -400 0 0 {name=CONTROL only_toplevel=false value="* the current read to 0.01 uA of 30 uA: the default reltol. KLU and rshunt (1 Tohm from
* every node to ground) as in the dac and sar decks of this kit: over the 43 runs 12 pass
* 2,000 Newton iterations (largest 2,355) against 15 (2,606) without them; where the
* comparator flips, a point can fall back to gmin stepping (Supply current: the supply
* bench on the extracted trim, section Run cost)
.options reltol=1e-3 klu rshunt=1e12
.control
set num_threads=1
* no file of an earlier run is left to be measured if this one stops
shell rm -f supply.txt
* one sweep, so that one operating point starts it: each dc command solves its first
* point from nothing, about 400 Newton iterations on this kit with gmin stepping
dc vsw 0 305 1
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vd) v(cmp) v(vdd) i(vdd) i(vmi) i(vmp) i(vmn) i(vss) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
* the run's cost: Newton iterations (the whole deck), time points and analysis time,
* read by python3 -m neptrim cost (architecture section 5)
rusage totiter traniter tranpoints time
.endc
"}
