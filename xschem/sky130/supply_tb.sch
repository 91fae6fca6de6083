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
Static readings, each an operating point: V(VD) = +50 mV and -50 mV (OUTP and OUTN at
VCM + 25 mV and VCM - 25 mV, then swapped) at the codes zero (C = 0, F = 0) and mid
(C = 32, F = 128). The comparator's band: V(VD) from +15 mV to -15 mV and back as one
slow transient ramp at the mid code, 0.2 mV a 10 us step at most, because in the HSPICE
mode that signoff sets for SKY130 a DC sweep solves each point afresh and holds no state
(architecture section 2, Simulator note; fourth review, U-2).
The deck writes supply.txt; python3 -m neptrim measure supply prints idd_ua (the largest
static reading or ramp point with CMP within 0.1 V of a rail), each reading by name, the
trip points seen in the ramp and the largest current while CMP switches (U-8).} -400 -700 0 0 0.3 0.3 {}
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
C {vsource.sym} -500 500 0 0 {name=VID value="pwl(0 0.05 1 0.05)"}
C {lab_pin.sym} -500 470 3 0 {name=lVIDt sig_type=std_logic lab=VD}
C {lab_pin.sym} -500 530 1 0 {name=lVIDb sig_type=std_logic lab=GND}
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
C {vsource.sym} 0 700 0 0 {name=VC5 value="pwl(0 0 5u 0 6u 'vdd')"}
C {lab_pin.sym} 0 670 3 0 {name=lVC5t sig_type=std_logic lab=C5}
C {lab_pin.sym} 0 730 1 0 {name=lVC5b sig_type=std_logic lab=GND}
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
C {vsource.sym} 800 700 0 0 {name=VF7 value="pwl(0 0 5u 0 6u 'vdd')"}
C {lab_pin.sym} 800 670 3 0 {name=lVF7t sig_type=std_logic lab=F7}
C {lab_pin.sym} 800 730 1 0 {name=lVF7b sig_type=std_logic lab=GND}
C {code_shown.sym} 300 -400 0 0 {name=CONTROL only_toplevel=false value="* the current read to 0.01 uA of 30 uA: the default reltol. rshunt: 1e12 Ohm from every node
* to ground, so that the operating point converges without gmin stepping at tt (49 Newton
* iterations against 338); it moves idd by 1.2 nA. xmu = 0.4: trap with damping, so that
* the points after CMP's edge do not ring (+-0.08 uA with xmu = 0.5); gear resolved some
* edges and took 2,100 to 3,033 iterations in 10 of 40 mismatch samples
.options reltol=1e-3 rshunt=1e12 xmu=0.4
.control
set num_threads=1
* no file of an earlier run is left to be measured if this one stops
shell rm -f supply.txt
* One transient, so that one operating point starts it (in this kit's HSPICE mode each
* operating point is solved from nothing: 5 gmin steppings of about 300 Newton iterations
* each in a mismatch sample, when the static readings were operating points of their own).
* 0 to 5 us: +50 mV at the code zero; the code to mid (C5, F7) by 6 us; +50 mV held to
* 40 us; +15 mV at 60 us; +15 mV to -15 mV at 20 mV a millisecond to 1.56 ms; -50 mV held
* from 1.58 ms to 1.62 ms; -15 mV at 1.64 ms; -15 mV to +15 mV at 20 mV a millisecond to
* 3.14 ms. The step bounded to 10 us, 0.2 mV of the ramps; CMP's delay is under 1 us, in
* which a ramp moves 0.02 mV. Each static reading is its hold's last point.
alter @vid[pwl] = [ 0 0.05 40u 0.05 60u 0.015 1.56m -0.015 1.58m -0.05 1.62m -0.05 1.64m -0.015 3.14m 0.015 ]
tran 10u 3.14m 0 10u
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vd) v(cmp) v(vdd) i(vdd) i(vmi) i(vmp) i(vmn) i(vss) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
* the run's cost: Newton iterations (the whole deck), time points and analysis time,
* read by python3 -m neptrim cost (architecture section 5)
rusage totiter traniter tranpoints time
.endc
"}
