v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_coarse bench: the static transfer of trim's coarse DAC.
OUTP and OUTN held 10 mV above and below VCM = vdd/2 (VOP, VON), which sets the comparator
inside trim in one state: at OUTP = OUTN it sits at its balance, and the DC sweeps fell back
to gmin stepping at most points (SG13G2, ff); IREF from an ideal 1 uA source.
One DC sweep of VCODE, 0..63 in steps of 1, which the bit sources decode in Gray order
(one bit a point), so that each point starts from the last: the coarse codes, with the
fine bits tied to VSS (F = 0). BCCODE reads the coarse code back from the pins (CCODE).
The measurement (python3 -m neptrim measure dac --coarse) reads dac_coarse.txt, sorts
its points by code and prints the coarse DNL, LSB and full scale.} -400 -500 0 0 0.3 0.3 {}
C {vsource.sym} -500 300 0 0 {name=VDD value='vdd'}
C {lab_pin.sym} -500 270 3 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 330 1 0 {name=l13 sig_type=std_logic lab=GND}
C {vsource.sym} -400 300 0 0 {name=VSS value=0}
C {lab_pin.sym} -400 270 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 330 1 0 {name=l15 sig_type=std_logic lab=GND}
C {isource.sym} -300 300 0 0 {name=IREF value=1u}
C {lab_pin.sym} -300 270 3 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 330 1 0 {name=l17 sig_type=std_logic lab=IREF}
C {vsource.sym} -200 300 0 0 {name=VCM value='vdd/2'}
C {lab_pin.sym} -200 270 3 0 {name=l18 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -200 330 1 0 {name=l19 sig_type=std_logic lab=GND}
C {vsource.sym} -100 300 0 0 {name=VOP value=-0.01}
C {lab_pin.sym} -100 270 3 0 {name=l20 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 330 1 0 {name=l21 sig_type=std_logic lab=OUTP}
C {vsource.sym} 0 300 0 0 {name=VON value=0.01}
C {lab_pin.sym} 0 270 3 0 {name=l22 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 330 1 0 {name=l23 sig_type=std_logic lab=OUTN}
C {vsource.sym} 100 300 0 0 {name=VCODE value=0}
C {lab_pin.sym} 100 270 3 0 {name=l24 sig_type=std_logic lab=CODE}
C {lab_pin.sym} 100 330 1 0 {name=l25 sig_type=std_logic lab=GND}
C {gnd.sym} -500 400 0 0 {name=l0 lab=GND}
C {trim.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 10 0 0 {name=l501 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 30 0 0 {name=l502 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 50 0 0 {name=l503 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 10 2 0 {name=l504 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 30 2 0 {name=l505 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 80 50 2 0 {name=l600 sig_type=std_logic lab=CMP}
C {lab_pin.sym} -80 70 0 0 {name=l506 sig_type=std_logic lab=C0}
C {lab_pin.sym} -80 90 0 0 {name=l507 sig_type=std_logic lab=C1}
C {lab_pin.sym} -80 110 0 0 {name=l508 sig_type=std_logic lab=C2}
C {lab_pin.sym} -80 130 0 0 {name=l509 sig_type=std_logic lab=C3}
C {lab_pin.sym} -80 150 0 0 {name=l510 sig_type=std_logic lab=C4}
C {lab_pin.sym} -80 170 0 0 {name=l511 sig_type=std_logic lab=C5}
C {lab_pin.sym} -80 190 0 0 {name=l512 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 210 0 0 {name=l513 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 230 0 0 {name=l514 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 250 0 0 {name=l515 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 270 0 0 {name=l516 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 290 0 0 {name=l517 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 310 0 0 {name=l518 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 330 0 0 {name=l519 sig_type=std_logic lab=VSS}
C {bsource.sym} 200 300 0 0 {name=BC0 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+1)/2) - 2*floor((floor(V(CODE)+1e-6)+1)/4)) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+1)/2) - 2*floor((floor(V(CODE)+1e-6)+1+1)/4)))"}
C {lab_pin.sym} 200 270 3 0 {name=l520 sig_type=std_logic lab=C0}
C {lab_pin.sym} 200 330 1 0 {name=l521 sig_type=std_logic lab=GND}
C {bsource.sym} 300 300 0 0 {name=BC1 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+2)/4) - 2*floor((floor(V(CODE)+1e-6)+2)/8)) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+2)/4) - 2*floor((floor(V(CODE)+1e-6)+1+2)/8)))"}
C {lab_pin.sym} 300 270 3 0 {name=l522 sig_type=std_logic lab=C1}
C {lab_pin.sym} 300 330 1 0 {name=l523 sig_type=std_logic lab=GND}
C {bsource.sym} 400 300 0 0 {name=BC2 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+4)/8) - 2*floor((floor(V(CODE)+1e-6)+4)/16)) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+4)/8) - 2*floor((floor(V(CODE)+1e-6)+1+4)/16)))"}
C {lab_pin.sym} 400 270 3 0 {name=l524 sig_type=std_logic lab=C2}
C {lab_pin.sym} 400 330 1 0 {name=l525 sig_type=std_logic lab=GND}
C {bsource.sym} 500 300 0 0 {name=BC3 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+8)/16) - 2*floor((floor(V(CODE)+1e-6)+8)/32)) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+8)/16) - 2*floor((floor(V(CODE)+1e-6)+1+8)/32)))"}
C {lab_pin.sym} 500 270 3 0 {name=l526 sig_type=std_logic lab=C3}
C {lab_pin.sym} 500 330 1 0 {name=l527 sig_type=std_logic lab=GND}
C {bsource.sym} 600 300 0 0 {name=BC4 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+16)/32) - 2*floor((floor(V(CODE)+1e-6)+16)/64)) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+16)/32) - 2*floor((floor(V(CODE)+1e-6)+1+16)/64)))"}
C {lab_pin.sym} 600 270 3 0 {name=l528 sig_type=std_logic lab=C4}
C {lab_pin.sym} 600 330 1 0 {name=l529 sig_type=std_logic lab=GND}
C {bsource.sym} 700 300 0 0 {name=BC5 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+32)/64) - 2*floor((floor(V(CODE)+1e-6)+32)/128)) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+32)/64) - 2*floor((floor(V(CODE)+1e-6)+1+32)/128)))"}
C {lab_pin.sym} 700 270 3 0 {name=l530 sig_type=std_logic lab=C5}
C {lab_pin.sym} 700 330 1 0 {name=l531 sig_type=std_logic lab=GND}
C {bsource.sym} 900 300 0 0 {name=BCCODE VAR=V FUNC="(1*V(C0) + 2*V(C1) + 4*V(C2) + 8*V(C3) + 16*V(C4) + 32*V(C5))/V(VDD)"}
C {lab_pin.sym} 900 270 3 0 {name=l560 sig_type=std_logic lab=CCODE}
C {lab_pin.sym} 900 330 1 0 {name=l561 sig_type=std_logic lab=GND}
C {code_shown.sym} 300 -300 0 0 {name=CONTROL only_toplevel=false value="* tolerances that resolve a fine step of about 2.4 nA on microamperes (DR-4)
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
* KLU: at -40 C the default solver spent 39 of 44 s of a 5-point sweep factoring
* the matrix, KLU 0.1 s (Fine DAC: measured, section Simulating it)
.options klu
* rshunt: 1 Tohm from every node to ground (1 pA per volt), as in the dac_fine deck:
* mismatch sample 25 of the extracted trim fell back to gmin stepping 33 times without
* it (110 s) and once with it (24 s); coarse_lsb_na moved 0.016 %, coarse_dnl_lsb
* 2e-5 LSB (Arrays drawn near square, section Simulation time)
.options rshunt=1e12
.control
set num_threads=1
* no file of an earlier run is left to be measured if this one stops
shell rm -f dac_coarse.txt
* one point a code: with rshunt the sweep needs gmin stepping once, at its first point
* (tt, ss_3v0_m40, ff_3v6_85 and five mismatch samples), and one point a code took 20 s
* where two took 30 s, with the same figures (coarse_dnl_lsb within 2e-5 LSB; Arrays drawn
* near square, section Simulation time). In Gray order two points a code took 2,277
* iterations at tt against 2,258 with one. The fine deck takes four points a code.
let per = 1
dc VCODE 0 63 1
* the codes as walked, in Gray order, each as read back from the pins (CCODE), written
* from a plot of their own with the code as the scale; the measurement sorts them
let cp = vector(64)
let cn = vector(64)
let cc = vector(64)
let j = 0
repeat 64
let cp[j] = i(vop)[per*j]
let cn[j] = i(von)[per*j]
let cc[j] = v(ccode)[per*j]
let j = j + 1
end
set wr_singlescale
set wr_vecnames
setplot new
let coarse_code = dc1.cc
let i(vop) = dc1.cp
let i(von) = dc1.cn
setscale coarse_code
wrdata dac_coarse.txt i(vop) i(von)
* the run's cost: Newton iterations (the whole deck), time points and analysis time,
* read by python3 -m neptrim cost (architecture section 5)
rusage totiter traniter tranpoints time
.endc
"}
