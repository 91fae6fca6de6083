v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_fine bench: the static transfer of trim's fine DAC.
OUTP and OUTN held 10 mV above and below VCM = vdd/2 (VOP, VON), which sets the comparator
inside trim in one state: at OUTP = OUTN it sits at its balance, and the DC sweeps fell back
to gmin stepping at most points (SG13G2, ff); IREF from an ideal 1 uA source.
One DC sweep of VCODE, 0..256 in steps of 0.25, which the bit sources decode in Gray order
(one bit a code), ramping that bit between codes, so that each point starts near the last.
Points 0..255 walk F in Gray order with the coarse code at 0, where OUTP carries only the
ladder's current; point 256 is the coarse code 63 with F = 0 (the six coarse pins share one
source, BC), which with point 0 gives the coarse LSB. BFCODE and BCCODE read the fine and
coarse codes back from the pins (FCODE, CCODE). The measurement (python3 -m neptrim
measure dac --fine --ends) reads dac_fine.txt and dac_ends.txt, sorts their points by code
and prints the fine steps that are not positive, the least step, the fine LSB, the fine
full scale in coarse LSB and the 127 to 128 step.} -400 -500 0 0 0.3 0.3 {}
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
C {lab_pin.sym} -80 70 0 0 {name=l506 sig_type=std_logic lab=C}
C {lab_pin.sym} -80 90 0 0 {name=l507 sig_type=std_logic lab=C}
C {lab_pin.sym} -80 110 0 0 {name=l508 sig_type=std_logic lab=C}
C {lab_pin.sym} -80 130 0 0 {name=l509 sig_type=std_logic lab=C}
C {lab_pin.sym} -80 150 0 0 {name=l510 sig_type=std_logic lab=C}
C {lab_pin.sym} -80 170 0 0 {name=l511 sig_type=std_logic lab=C}
C {lab_pin.sym} -80 190 0 0 {name=l512 sig_type=std_logic lab=F0}
C {lab_pin.sym} -80 210 0 0 {name=l513 sig_type=std_logic lab=F1}
C {lab_pin.sym} -80 230 0 0 {name=l514 sig_type=std_logic lab=F2}
C {lab_pin.sym} -80 250 0 0 {name=l515 sig_type=std_logic lab=F3}
C {lab_pin.sym} -80 270 0 0 {name=l516 sig_type=std_logic lab=F4}
C {lab_pin.sym} -80 290 0 0 {name=l517 sig_type=std_logic lab=F5}
C {lab_pin.sym} -80 310 0 0 {name=l518 sig_type=std_logic lab=F6}
C {lab_pin.sym} -80 330 0 0 {name=l519 sig_type=std_logic lab=F7}
C {bsource.sym} 200 300 0 0 {name=BC VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor(V(CODE)+1e-6) > 255 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor(V(CODE)+1e-6)+1 > 255 ? 1 : 0))"}
C {lab_pin.sym} 200 270 3 0 {name=l520 sig_type=std_logic lab=C}
C {lab_pin.sym} 200 330 1 0 {name=l521 sig_type=std_logic lab=GND}
C {bsource.sym} 200 500 0 0 {name=BF0 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+1)/2) - 2*floor((floor(V(CODE)+1e-6)+1)/4))*(floor(V(CODE)+1e-6) < 256 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+1)/2) - 2*floor((floor(V(CODE)+1e-6)+1+1)/4))*(floor(V(CODE)+1e-6)+1 < 256 ? 1 : 0))"}
C {lab_pin.sym} 200 470 3 0 {name=l532 sig_type=std_logic lab=F0}
C {lab_pin.sym} 200 530 1 0 {name=l533 sig_type=std_logic lab=GND}
C {bsource.sym} 300 500 0 0 {name=BF1 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+2)/4) - 2*floor((floor(V(CODE)+1e-6)+2)/8))*(floor(V(CODE)+1e-6) < 256 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+2)/4) - 2*floor((floor(V(CODE)+1e-6)+1+2)/8))*(floor(V(CODE)+1e-6)+1 < 256 ? 1 : 0))"}
C {lab_pin.sym} 300 470 3 0 {name=l534 sig_type=std_logic lab=F1}
C {lab_pin.sym} 300 530 1 0 {name=l535 sig_type=std_logic lab=GND}
C {bsource.sym} 400 500 0 0 {name=BF2 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+4)/8) - 2*floor((floor(V(CODE)+1e-6)+4)/16))*(floor(V(CODE)+1e-6) < 256 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+4)/8) - 2*floor((floor(V(CODE)+1e-6)+1+4)/16))*(floor(V(CODE)+1e-6)+1 < 256 ? 1 : 0))"}
C {lab_pin.sym} 400 470 3 0 {name=l536 sig_type=std_logic lab=F2}
C {lab_pin.sym} 400 530 1 0 {name=l537 sig_type=std_logic lab=GND}
C {bsource.sym} 500 500 0 0 {name=BF3 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+8)/16) - 2*floor((floor(V(CODE)+1e-6)+8)/32))*(floor(V(CODE)+1e-6) < 256 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+8)/16) - 2*floor((floor(V(CODE)+1e-6)+1+8)/32))*(floor(V(CODE)+1e-6)+1 < 256 ? 1 : 0))"}
C {lab_pin.sym} 500 470 3 0 {name=l538 sig_type=std_logic lab=F3}
C {lab_pin.sym} 500 530 1 0 {name=l539 sig_type=std_logic lab=GND}
C {bsource.sym} 600 500 0 0 {name=BF4 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+16)/32) - 2*floor((floor(V(CODE)+1e-6)+16)/64))*(floor(V(CODE)+1e-6) < 256 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+16)/32) - 2*floor((floor(V(CODE)+1e-6)+1+16)/64))*(floor(V(CODE)+1e-6)+1 < 256 ? 1 : 0))"}
C {lab_pin.sym} 600 470 3 0 {name=l540 sig_type=std_logic lab=F4}
C {lab_pin.sym} 600 530 1 0 {name=l541 sig_type=std_logic lab=GND}
C {bsource.sym} 700 500 0 0 {name=BF5 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+32)/64) - 2*floor((floor(V(CODE)+1e-6)+32)/128))*(floor(V(CODE)+1e-6) < 256 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+32)/64) - 2*floor((floor(V(CODE)+1e-6)+1+32)/128))*(floor(V(CODE)+1e-6)+1 < 256 ? 1 : 0))"}
C {lab_pin.sym} 700 470 3 0 {name=l542 sig_type=std_logic lab=F5}
C {lab_pin.sym} 700 530 1 0 {name=l543 sig_type=std_logic lab=GND}
C {bsource.sym} 800 500 0 0 {name=BF6 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+64)/128) - 2*floor((floor(V(CODE)+1e-6)+64)/256))*(floor(V(CODE)+1e-6) < 256 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+64)/128) - 2*floor((floor(V(CODE)+1e-6)+1+64)/256))*(floor(V(CODE)+1e-6)+1 < 256 ? 1 : 0))"}
C {lab_pin.sym} 800 470 3 0 {name=l544 sig_type=std_logic lab=F6}
C {lab_pin.sym} 800 530 1 0 {name=l545 sig_type=std_logic lab=GND}
C {bsource.sym} 900 500 0 0 {name=BF7 VAR=V FUNC="V(VDD)*((1-min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1))*(floor((floor(V(CODE)+1e-6)+128)/256) - 2*floor((floor(V(CODE)+1e-6)+128)/512))*(floor(V(CODE)+1e-6) < 256 ? 1 : 0) + min(max((V(CODE)-floor(V(CODE)+1e-6)-0.1)/0.8,0),1)*(floor((floor(V(CODE)+1e-6)+1+128)/256) - 2*floor((floor(V(CODE)+1e-6)+1+128)/512))*(floor(V(CODE)+1e-6)+1 < 256 ? 1 : 0))"}
C {lab_pin.sym} 900 470 3 0 {name=l546 sig_type=std_logic lab=F7}
C {lab_pin.sym} 900 530 1 0 {name=l547 sig_type=std_logic lab=GND}
C {bsource.sym} 1000 500 0 0 {name=BFCODE VAR=V FUNC="(1*V(F0) + 2*V(F1) + 4*V(F2) + 8*V(F3) + 16*V(F4) + 32*V(F5) + 64*V(F6) + 128*V(F7))/V(VDD)"}
C {lab_pin.sym} 1000 470 3 0 {name=l560 sig_type=std_logic lab=FCODE}
C {lab_pin.sym} 1000 530 1 0 {name=l561 sig_type=std_logic lab=GND}
C {bsource.sym} 1100 500 0 0 {name=BCCODE VAR=V FUNC="63*V(C)/V(VDD)"}
C {lab_pin.sym} 1100 470 3 0 {name=l562 sig_type=std_logic lab=CCODE}
C {lab_pin.sym} 1100 530 1 0 {name=l563 sig_type=std_logic lab=GND}
C {code_shown.sym} 300 -300 0 0 {name=CONTROL only_toplevel=false value="* tolerances that resolve a fine step of about 2.4 nA on microamperes (DR-4)
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
* KLU: at -40 C the default solver spent 39 of 44 s of a 5-point sweep factoring
* the matrix, KLU 0.1 s (Fine DAC: measured, section Simulating it)
.options klu
* rshunt: 1 Tohm from every node to ground (1 pA per volt). Without it the sweep fell
* back to gmin stepping after a singular matrix at internal model nodes (a PSP noise node
* NOI, a source node SI) or a ladder node between series fingers: on the extracted trim
* with cs_array in 2 x 32 sites, 11 times at tt, 68 at ss_3v0_m40, 254 at ff_3v6_85 and
* 161 at mismatch sample 38 (133, 244, 493 and 339 s); with it 1, 15, 42 and 10 times
* (77, 150, 195 and 180 s). 1e13 and 1e14 ohm did not clear it (1e14 made ff worse).
* It moved the 127 to 128 step by 3 % (1.841 to 1.785 nA at tt), fine_lsb_na and
* fine_fs_coarse_lsb by under 0.03 % (Arrays drawn near square, section Simulation time)
.options rshunt=1e12
.control
set num_threads=1
* no file of an earlier run is left to be measured if this one stops
shell rm -f dac_fine.txt dac_ends.txt
* four points a code: the one bit that changes (Gray order) ramps over them, so each
* point starts near the last. In binary order, all of a code's bits switched in one step
* cost these models a gmin stepping at nearly every fine code. In Gray order, over the 43
* runs of the spec rows, two points a code took 716,927 iterations with 760 gmin steppings
* (up to 45,961 and 97 in one run) and four took 562,799 with 173, every figure equal
* within 1e-5 nA; one point a code fell back to gmin stepping at 107 points of mismatch
* sample 2, three stopped short of the last point (a step of 1/3 is not exact) (Budgets:
* CI time, run time and area, section Run cost by count)
let per = 4
dc VCODE 0 256 0.25
* the fine codes 0..255 as walked (Gray order, each read back from the pins, FCODE;
* the measurement sorts them), then the coarse codes 0 and 63 (points 0 and 256), whose
* difference is the coarse LSB that the fine full scale is measured in; each
* written from a plot of its own with its code as the scale
let fp = vector(256)
let fn = vector(256)
let fc = vector(256)
let j = 0
repeat 256
let fp[j] = i(vop)[per*j]
let fn[j] = i(von)[per*j]
let fc[j] = v(fcode)[per*j]
let j = j + 1
end
* the codes are read back from the pins (point 256 is the coarse code 63): a sweep
* that stopped short writes the code it reached, which the measurement refuses
let ep = vector(2)
let en = vector(2)
let ec = vector(2)
let ep[0] = i(vop)[0]
let en[0] = i(von)[0]
let ec[0] = v(ccode)[0]
let ep[1] = i(vop)[per*256]
let en[1] = i(von)[per*256]
let ec[1] = v(ccode)[per*256]
* 13 significant digits: the ends file then resolves the rshunt leak (1.65 pA) beside
* 63 coarse units (15.75 uA), which 9 digits do not
set numdgt=12
set wr_singlescale
set wr_vecnames
setplot new
let fine_code = dc1.fc
let i(vop) = dc1.fp
let i(von) = dc1.fn
setscale fine_code
wrdata dac_fine.txt i(vop) i(von)
setplot new
let coarse_code = dc1.ec
let i(vop) = dc1.ep
let i(von) = dc1.en
setscale coarse_code
wrdata dac_ends.txt i(vop) i(von)
* the run's cost: Newton iterations (the whole deck), time points and analysis time,
* read by python3 -m neptrim cost (architecture section 5)
rusage totiter traniter tranpoints time
.endc
"}
