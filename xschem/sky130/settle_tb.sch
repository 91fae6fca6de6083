v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {settle bench: the search's code steps on the extracted trim, one transient.
The amplifier is the sar bench's (VCM +- 64 vos_inj behind 100 kOhm a side, its common
mode held at VCM = vdd/2), the codes ideal sources with 10 ns edges, 10 us a step.
0 us: the reset state, C = 32, F = 34 (F_HOLD). Coarse steps from it, as the first trial
of the search: 10 us C 32 to 48, 20 us back, 30 us C 32 to 16, 40 us back. 50 us: C = 55,
the coarse result at +9 mV, settling to 100 us. Fine steps: 100 us F 34 to 128 (the F7
trial), 110 us back.
Each step's V(OUTP) - V(OUTN) is read 5 and 9 us after its edge and against its settled
value, an operating point at the same codes. The deck writes settle.txt; python3 -m neptrim
measure settle prints settle_coarse_mv and settle_fine_mv, the largest error 9 us after
a coarse and a fine edge, and the time constant of each worst step.} -400 -700 0 0 0.3 0.3 {}
C {vsource.sym} -500 300 0 0 {name=VDD value='vdd'}
C {lab_pin.sym} -500 270 3 0 {name=lVDDt sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 330 1 0 {name=lVDDb sig_type=std_logic lab=GND}
C {vsource.sym} -400 300 0 0 {name=VSS value=0}
C {lab_pin.sym} -400 270 3 0 {name=lVSSt sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 330 1 0 {name=lVSSb sig_type=std_logic lab=GND}
C {isource.sym} -300 300 0 0 {name=IREF value=1u}
C {lab_pin.sym} -300 270 3 0 {name=lIREFt sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 330 1 0 {name=lIREFb sig_type=std_logic lab=IREF}
C {vsource.sym} -200 300 0 0 {name=VCM value='vdd/2'}
C {lab_pin.sym} -200 270 3 0 {name=lVCMt sig_type=std_logic lab=VCM}
C {lab_pin.sym} -200 330 1 0 {name=lVCMb sig_type=std_logic lab=GND}
C {vsource.sym} 0 300 0 0 {name=VOS value=\{vos_inj\}}
C {lab_pin.sym} 0 270 3 0 {name=lVOSt sig_type=std_logic lab=VOS}
C {lab_pin.sym} 0 330 1 0 {name=lVOSb sig_type=std_logic lab=GND}
C {gnd.sym} -500 400 0 0 {name=l0 lab=GND}
C {bsource.sym} -500 500 0 0 {name=BAP VAR=V FUNC="V(VCM) + 64*V(VOS) + V(VC)"}
C {lab_pin.sym} -500 470 3 0 {name=lBAPt sig_type=std_logic lab=AP}
C {lab_pin.sym} -500 530 1 0 {name=lBAPb sig_type=std_logic lab=GND}
C {bsource.sym} -400 500 0 0 {name=BAN VAR=V FUNC="V(VCM) - 64*V(VOS) + V(VC)"}
C {lab_pin.sym} -400 470 3 0 {name=lBANt sig_type=std_logic lab=AN}
C {lab_pin.sym} -400 530 1 0 {name=lBANb sig_type=std_logic lab=GND}
C {res.sym} -300 500 0 0 {name=RP value=100k footprint=1206 device=resistor m=1}
C {lab_pin.sym} -300 470 3 0 {name=lRPt sig_type=std_logic lab=AP}
C {lab_pin.sym} -300 530 1 0 {name=lRPb sig_type=std_logic lab=OUTP}
C {res.sym} -200 500 0 0 {name=RN value=100k footprint=1206 device=resistor m=1}
C {lab_pin.sym} -200 470 3 0 {name=lRNt sig_type=std_logic lab=AN}
C {lab_pin.sym} -200 530 1 0 {name=lRNb sig_type=std_logic lab=OUTN}
C {bsource.sym} -100 500 0 0 {name=BCM VAR=I FUNC="1e-3*(V(VCM) - 0.5*(V(OUTP) + V(OUTN)))"}
C {lab_pin.sym} -100 470 3 0 {name=lBCMt sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 530 1 0 {name=lBCMb sig_type=std_logic lab=VC}
C {capa.sym} 0 500 0 0 {name=CCM value=100p m=1}
C {lab_pin.sym} 0 470 3 0 {name=lCCMt sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 530 1 0 {name=lCCMb sig_type=std_logic lab=GND}
C {capa.sym} 100 500 0 0 {name=CL value=50f m=1}
C {lab_pin.sym} 100 470 3 0 {name=lCLt sig_type=std_logic lab=CMP}
C {lab_pin.sym} 100 530 1 0 {name=lCLb sig_type=std_logic lab=GND}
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
C {vsource.sym} -500 700 0 0 {name=VC0 value="dc 0 pwl(0 0 50u 0 50.01u 'vdd')"}
C {lab_pin.sym} -500 670 3 0 {name=lVC0t sig_type=std_logic lab=C0}
C {lab_pin.sym} -500 730 1 0 {name=lVC0b sig_type=std_logic lab=GND}
C {vsource.sym} -400 700 0 0 {name=VC1 value="dc 0 pwl(0 0 50u 0 50.01u 'vdd')"}
C {lab_pin.sym} -400 670 3 0 {name=lVC1t sig_type=std_logic lab=C1}
C {lab_pin.sym} -400 730 1 0 {name=lVC1b sig_type=std_logic lab=GND}
C {vsource.sym} -300 700 0 0 {name=VC2 value="dc 0 pwl(0 0 50u 0 50.01u 'vdd')"}
C {lab_pin.sym} -300 670 3 0 {name=lVC2t sig_type=std_logic lab=C2}
C {lab_pin.sym} -300 730 1 0 {name=lVC2b sig_type=std_logic lab=GND}
C {vsource.sym} -200 700 0 0 {name=VC3 value=0}
C {lab_pin.sym} -200 670 3 0 {name=lVC3t sig_type=std_logic lab=C3}
C {lab_pin.sym} -200 730 1 0 {name=lVC3b sig_type=std_logic lab=GND}
C {vsource.sym} -100 700 0 0 {name=VC4 value="dc 0 pwl(0 0 10u 0 10.01u 'vdd' 20u 'vdd' 20.01u 0 30u 0 30.01u 'vdd' 40u 'vdd' 40.01u 0 50u 0 50.01u 'vdd')"}
C {lab_pin.sym} -100 670 3 0 {name=lVC4t sig_type=std_logic lab=C4}
C {lab_pin.sym} -100 730 1 0 {name=lVC4b sig_type=std_logic lab=GND}
C {vsource.sym} 0 700 0 0 {name=VC5 value="dc 'vdd' pwl(0 'vdd' 30u 'vdd' 30.01u 0 40u 0 40.01u 'vdd')"}
C {lab_pin.sym} 0 670 3 0 {name=lVC5t sig_type=std_logic lab=C5}
C {lab_pin.sym} 0 730 1 0 {name=lVC5b sig_type=std_logic lab=GND}
C {vsource.sym} 100 700 0 0 {name=VF0 value=0}
C {lab_pin.sym} 100 670 3 0 {name=lVF0t sig_type=std_logic lab=F0}
C {lab_pin.sym} 100 730 1 0 {name=lVF0b sig_type=std_logic lab=GND}
C {vsource.sym} 200 700 0 0 {name=VF1 value="dc 'vdd' pwl(0 'vdd' 100u 'vdd' 100.01u 0 110u 0 110.01u 'vdd')"}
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
C {vsource.sym} 600 700 0 0 {name=VF5 value="dc 'vdd' pwl(0 'vdd' 100u 'vdd' 100.01u 0 110u 0 110.01u 'vdd')"}
C {lab_pin.sym} 600 670 3 0 {name=lVF5t sig_type=std_logic lab=F5}
C {lab_pin.sym} 600 730 1 0 {name=lVF5b sig_type=std_logic lab=GND}
C {vsource.sym} 700 700 0 0 {name=VF6 value=0}
C {lab_pin.sym} 700 670 3 0 {name=lVF6t sig_type=std_logic lab=F6}
C {lab_pin.sym} 700 730 1 0 {name=lVF6b sig_type=std_logic lab=GND}
C {vsource.sym} 800 700 0 0 {name=VF7 value="dc 0 pwl(0 0 100u 0 100.01u 'vdd' 110u 'vdd' 110.01u 0)"}
C {lab_pin.sym} 800 670 3 0 {name=lVF7t sig_type=std_logic lab=F7}
C {lab_pin.sym} 800 730 1 0 {name=lVF7b sig_type=std_logic lab=GND}
C {code_shown.sym} 300 -400 0 0 {name=CONTROL only_toplevel=false value="* a fine LSB is 0.49 mV at the outputs, the settle_fine bound 0.25 mV: tolerances ten
* times finer than that
.options reltol=1e-5 vntol=1e-6
.control
set num_threads=1
* ten digits in the file (echo prints six by default)
set csnumprec=10
* no file of an earlier run is left to be measured if this one stops
shell rm -f settle.txt
tran 10n 120u 0 0.1u
let vd = v(OUTP) - v(OUTN)
let vddv = v(VDD)[0]
set vv = \\"$&vddv\\"
* 5 and 9 us after each edge
meas tran cu5 find vd at=15u
meas tran cu9 find vd at=19u
meas tran cb5 find vd at=25u
meas tran cb9 find vd at=29u
meas tran cd5 find vd at=35u
meas tran cd9 find vd at=39u
meas tran cr5 find vd at=45u
meas tran cr9 find vd at=49u
meas tran fu5 find vd at=105u
meas tran fu9 find vd at=109u
meas tran fb5 find vd at=115u
meas tran fb9 find vd at=119u
set cu5s = \\"$&cu5\\"
set cu9s = \\"$&cu9\\"
set cb5s = \\"$&cb5\\"
set cb9s = \\"$&cb9\\"
set cd5s = \\"$&cd5\\"
set cd9s = \\"$&cd9\\"
set cr5s = \\"$&cr5\\"
set cr9s = \\"$&cr9\\"
set fu5s = \\"$&fu5\\"
set fu9s = \\"$&fu9\\"
set fb5s = \\"$&fb5\\"
set fb9s = \\"$&fb9\\"
echo \\"step kind edge_us v5_v v9_v settled_v\\" > settle.txt
* settled values, an operating point at each step's codes; no plot is left to be read
* if one does not converge
destroy all
alter VC4 dc = $vv
destroy all
op
let vo = v(OUTP) - v(OUTN)
echo \\"c32_48 coarse 10 $cu5s $cu9s $&vo\\" >> settle.txt
alter VC4 dc = 0
destroy all
op
let vo = v(OUTP) - v(OUTN)
echo \\"c48_32 coarse 20 $cb5s $cb9s $&vo\\" >> settle.txt
alter VC5 dc = 0
alter VC4 dc = $vv
destroy all
op
let vo = v(OUTP) - v(OUTN)
echo \\"c32_16 coarse 30 $cd5s $cd9s $&vo\\" >> settle.txt
alter VC5 dc = $vv
alter VC4 dc = 0
destroy all
op
let vo = v(OUTP) - v(OUTN)
echo \\"c16_32 coarse 40 $cr5s $cr9s $&vo\\" >> settle.txt
alter VC4 dc = $vv
alter VC2 dc = $vv
alter VC1 dc = $vv
alter VC0 dc = $vv
alter VF7 dc = $vv
alter VF5 dc = 0
alter VF1 dc = 0
destroy all
op
let vo = v(OUTP) - v(OUTN)
echo \\"f34_128 fine 100 $fu5s $fu9s $&vo\\" >> settle.txt
alter VF7 dc = 0
alter VF5 dc = $vv
alter VF1 dc = $vv
destroy all
op
let vo = v(OUTP) - v(OUTN)
echo \\"f128_34 fine 110 $fb5s $fb9s $&vo\\" >> settle.txt
rusage totiter traniter tranpoints time
.endc
"}
