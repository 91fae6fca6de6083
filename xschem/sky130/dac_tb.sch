v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac bench: the static transfer of the coarse DAC of trim.
OUTP and OUTN held at VCM = vdd/2 by 0 V sources (VOP, VON); IREF from an ideal 1 uA source.
The coarse code walks 0..63 as one DC sweep of VCODE; each bit source decodes it,
so each point starts from the last. The measurement (python3 -m neptrim measure dac)
reads dac_coarse.txt and prints coarse_dnl_lsb, coarse_lsb_na, coarse_fs_ua.} -400 -500 0 0 0.3 0.3 {}
C {trim.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 10 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 50 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 10 2 0 {name=l4 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 30 2 0 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 70 0 0 {name=l6 sig_type=std_logic lab=C0}
C {lab_pin.sym} -80 90 0 0 {name=l7 sig_type=std_logic lab=C1}
C {lab_pin.sym} -80 110 0 0 {name=l8 sig_type=std_logic lab=C2}
C {lab_pin.sym} -80 130 0 0 {name=l9 sig_type=std_logic lab=C3}
C {lab_pin.sym} -80 150 0 0 {name=l10 sig_type=std_logic lab=C4}
C {lab_pin.sym} -80 170 0 0 {name=l11 sig_type=std_logic lab=C5}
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
C {vsource.sym} -100 300 0 0 {name=VOP value=0}
C {lab_pin.sym} -100 270 3 0 {name=l20 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 330 1 0 {name=l21 sig_type=std_logic lab=OUTP}
C {vsource.sym} 0 300 0 0 {name=VON value=0}
C {lab_pin.sym} 0 270 3 0 {name=l22 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 330 1 0 {name=l23 sig_type=std_logic lab=OUTN}
C {vsource.sym} 100 300 0 0 {name=VCODE value=0}
C {lab_pin.sym} 100 270 3 0 {name=l24 sig_type=std_logic lab=CODE}
C {lab_pin.sym} 100 330 1 0 {name=l25 sig_type=std_logic lab=GND}
C {bsource.sym} 200 300 0 0 {name=BC0 VAR=V FUNC="V(VDD)*(floor((floor(V(CODE)+0.5))/1) - 2*floor((floor(V(CODE)+0.5))/2))"}
C {lab_pin.sym} 200 270 3 0 {name=l26 sig_type=std_logic lab=C0}
C {lab_pin.sym} 200 330 1 0 {name=l27 sig_type=std_logic lab=GND}
C {bsource.sym} 300 300 0 0 {name=BC1 VAR=V FUNC="V(VDD)*(floor((floor(V(CODE)+0.5))/2) - 2*floor((floor(V(CODE)+0.5))/4))"}
C {lab_pin.sym} 300 270 3 0 {name=l28 sig_type=std_logic lab=C1}
C {lab_pin.sym} 300 330 1 0 {name=l29 sig_type=std_logic lab=GND}
C {bsource.sym} 400 300 0 0 {name=BC2 VAR=V FUNC="V(VDD)*(floor((floor(V(CODE)+0.5))/4) - 2*floor((floor(V(CODE)+0.5))/8))"}
C {lab_pin.sym} 400 270 3 0 {name=l30 sig_type=std_logic lab=C2}
C {lab_pin.sym} 400 330 1 0 {name=l31 sig_type=std_logic lab=GND}
C {bsource.sym} 500 300 0 0 {name=BC3 VAR=V FUNC="V(VDD)*(floor((floor(V(CODE)+0.5))/8) - 2*floor((floor(V(CODE)+0.5))/16))"}
C {lab_pin.sym} 500 270 3 0 {name=l32 sig_type=std_logic lab=C3}
C {lab_pin.sym} 500 330 1 0 {name=l33 sig_type=std_logic lab=GND}
C {bsource.sym} 600 300 0 0 {name=BC4 VAR=V FUNC="V(VDD)*(floor((floor(V(CODE)+0.5))/16) - 2*floor((floor(V(CODE)+0.5))/32))"}
C {lab_pin.sym} 600 270 3 0 {name=l34 sig_type=std_logic lab=C4}
C {lab_pin.sym} 600 330 1 0 {name=l35 sig_type=std_logic lab=GND}
C {bsource.sym} 700 300 0 0 {name=BC5 VAR=V FUNC="V(VDD)*(floor((floor(V(CODE)+0.5))/32) - 2*floor((floor(V(CODE)+0.5))/64))"}
C {lab_pin.sym} 700 270 3 0 {name=l36 sig_type=std_logic lab=C5}
C {lab_pin.sym} 700 330 1 0 {name=l37 sig_type=std_logic lab=GND}
C {gnd.sym} -500 400 0 0 {name=l0 lab=GND}
C {code_shown.sym} 300 -300 0 0 {name=CONTROL only_toplevel=false value="* tolerances that resolve a fine step of about 2.4 nA on microamperes (DR-4)
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
* no file of an earlier run is left to be measured if this one stops
shell rm -f dac_coarse.txt
dc VCODE 0 63 1
set wr_singlescale
set wr_vecnames
wrdata dac_coarse.txt i(vop) i(von)
.endc
"}
