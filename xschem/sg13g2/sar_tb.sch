v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sar bench: the two-level search on the extracted trim, one transient at 100 kHz.
The SAR (verilog/sar.v, the bench's image build/verilog/sar_bench with READY_CLOCKS = 4)
runs in ngspice's d_cosim (Icarus): clock VCLK (100 kHz, rising edges at 5 + 10 k us), reset released at
3 us with supply and bias settled, CMP read through a bridge at vdd/2, the codes driven
through bridges with 10 ns edges. The operating point is solved in the reset state
(C = 32, F = F_HOLD).
The amplifier is the bench's: each output a source at VCM +- 64 vos_inj (VOS, the injected
offset at its input, vin = 0) behind 100 kOhm
(RP, RN); its common-mode feedback (GCM into CCM, an integrator of about 1.6 MHz loop
bandwidth) holds the outputs' mean at VCM = vdd/2. CL: 50 fF on CMP.
After the search (done on the 18th rising edge, 175 us) the deck writes sar_end.txt at
190 us; python3 -m neptrim measure sar prints residual_uv, coarse_code, fine_code and
cmp_final, and fails a search that did not finish or ended at C = 0, C = 63, F = 0 or
F = 255.} -400 -700 0 0 0.3 0.3 {}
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
C {vsource.sym} 100 300 0 0 {name=VCLK value="pulse(0 'vdd' 5u 100n 100n 4.9u 10u)"}
C {lab_pin.sym} 100 270 3 0 {name=lVCLKt sig_type=std_logic lab=CLK}
C {lab_pin.sym} 100 330 1 0 {name=lVCLKb sig_type=std_logic lab=GND}
C {vsource.sym} 0 300 0 0 {name=VOS value=\{vos_inj\}}
C {lab_pin.sym} 0 270 3 0 {name=lVOSt sig_type=std_logic lab=VOS}
C {lab_pin.sym} 0 330 1 0 {name=lVOSb sig_type=std_logic lab=GND}
C {vsource.sym} -100 300 0 0 {name=VRST value="pwl(0 'vdd' 1u 'vdd' 1.1u 0 3u 0 3.1u 'vdd')"}
C {lab_pin.sym} -100 270 3 0 {name=lVRSTt sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -100 330 1 0 {name=lVRSTb sig_type=std_logic lab=GND}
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
C {vsource.sym} -500 700 0 0 {name=VC0 value=0}
C {lab_pin.sym} -500 670 3 0 {name=lVC0t sig_type=std_logic lab=C0_B}
C {lab_pin.sym} -500 730 1 0 {name=lVC0b sig_type=std_logic lab=C0}
C {vsource.sym} -400 700 0 0 {name=VC1 value=0}
C {lab_pin.sym} -400 670 3 0 {name=lVC1t sig_type=std_logic lab=C1_B}
C {lab_pin.sym} -400 730 1 0 {name=lVC1b sig_type=std_logic lab=C1}
C {vsource.sym} -300 700 0 0 {name=VC2 value=0}
C {lab_pin.sym} -300 670 3 0 {name=lVC2t sig_type=std_logic lab=C2_B}
C {lab_pin.sym} -300 730 1 0 {name=lVC2b sig_type=std_logic lab=C2}
C {vsource.sym} -200 700 0 0 {name=VC3 value=0}
C {lab_pin.sym} -200 670 3 0 {name=lVC3t sig_type=std_logic lab=C3_B}
C {lab_pin.sym} -200 730 1 0 {name=lVC3b sig_type=std_logic lab=C3}
C {vsource.sym} -100 700 0 0 {name=VC4 value=0}
C {lab_pin.sym} -100 670 3 0 {name=lVC4t sig_type=std_logic lab=C4_B}
C {lab_pin.sym} -100 730 1 0 {name=lVC4b sig_type=std_logic lab=C4}
C {vsource.sym} 0 700 0 0 {name=VC5 value=0}
C {lab_pin.sym} 0 670 3 0 {name=lVC5t sig_type=std_logic lab=C5_B}
C {lab_pin.sym} 0 730 1 0 {name=lVC5b sig_type=std_logic lab=C5}
C {vsource.sym} 100 700 0 0 {name=VF0 value=0}
C {lab_pin.sym} 100 670 3 0 {name=lVF0t sig_type=std_logic lab=F0_B}
C {lab_pin.sym} 100 730 1 0 {name=lVF0b sig_type=std_logic lab=F0}
C {vsource.sym} 200 700 0 0 {name=VF1 value=0}
C {lab_pin.sym} 200 670 3 0 {name=lVF1t sig_type=std_logic lab=F1_B}
C {lab_pin.sym} 200 730 1 0 {name=lVF1b sig_type=std_logic lab=F1}
C {vsource.sym} 300 700 0 0 {name=VF2 value=0}
C {lab_pin.sym} 300 670 3 0 {name=lVF2t sig_type=std_logic lab=F2_B}
C {lab_pin.sym} 300 730 1 0 {name=lVF2b sig_type=std_logic lab=F2}
C {vsource.sym} 400 700 0 0 {name=VF3 value=0}
C {lab_pin.sym} 400 670 3 0 {name=lVF3t sig_type=std_logic lab=F3_B}
C {lab_pin.sym} 400 730 1 0 {name=lVF3b sig_type=std_logic lab=F3}
C {vsource.sym} 500 700 0 0 {name=VF4 value=0}
C {lab_pin.sym} 500 670 3 0 {name=lVF4t sig_type=std_logic lab=F4_B}
C {lab_pin.sym} 500 730 1 0 {name=lVF4b sig_type=std_logic lab=F4}
C {vsource.sym} 600 700 0 0 {name=VF5 value=0}
C {lab_pin.sym} 600 670 3 0 {name=lVF5t sig_type=std_logic lab=F5_B}
C {lab_pin.sym} 600 730 1 0 {name=lVF5b sig_type=std_logic lab=F5}
C {vsource.sym} 700 700 0 0 {name=VF6 value=0}
C {lab_pin.sym} 700 670 3 0 {name=lVF6t sig_type=std_logic lab=F6_B}
C {lab_pin.sym} 700 730 1 0 {name=lVF6b sig_type=std_logic lab=F6}
C {vsource.sym} 800 700 0 0 {name=VF7 value=0}
C {lab_pin.sym} 800 670 3 0 {name=lVF7t sig_type=std_logic lab=F7_B}
C {lab_pin.sym} 800 730 1 0 {name=lVF7b sig_type=std_logic lab=F7}
C {vsource.sym} 900 700 0 0 {name=VDONE value=0}
C {lab_pin.sym} 900 670 3 0 {name=lVDONEt sig_type=std_logic lab=DONE_B}
C {lab_pin.sym} 900 730 1 0 {name=lVDONEb sig_type=std_logic lab=DONE}
C {code_shown.sym} 300 -400 0 0 {name=CONTROL only_toplevel=false value="* the SAR in d_cosim: Icarus runs the bench's image of verilog/sar.v (Makefile); its
* ports in order: clk rst_n cmp, then C[5:0] F[7:0] done, each vector MSB first
* the clock, reset and CMP into the SAR, each read at vdd/2. The clock is an analog pulse
* (VCLK, 100 ns edges): from a digital oscillator ngspice stepped past the clock's edges
* and back, which the Icarus shim cannot undo (time reversal in 15 of 40 mismatch
* samples on SKY130; none of those 15 with the pulse)
aclk [CLK RSTN CMP] [clk_d rstn_d cmp_d] adc_mid
.model adc_mid adc_bridge(in_low='vdd/2' in_high='vdd/2')
asar [clk_d rstn_d cmp_d] [c5_s c4_d c3_d c2_d c1_d c0_d f7_d f6_d f5_s f4_d f3_d f2_d f1_s f0_d done_d] null sar_image
* the operating point in the reset state (C = 32, F = F_HOLD = 34): the shim runs the
* SAR from the first time step, so the bits that the held codes set (C5, F5, F1) are
* forced high until 2 us, after the reset has set them; at C = 0 the reset's swing
* stopped 5 SG13G2 runs at 1.3 us on timestep too small
ainit [INIT] [init_d] adc_mid
VINIT INIT GND pwl(0 'vdd' 2u 'vdd' 2.1u 0)
aheld_c5 [c5_s init_d] c5_d held_or
aheld_f5 [f5_s init_d] f5_d held_or
aheld_f1 [f1_s init_d] f1_d held_or
.model held_or d_or(rise_delay=1n fall_delay=1n)
.model sar_image d_cosim simulation=\\"ivlng\\" sim_args=[\\"$ROOT/build/verilog/sar_bench\\"]
acode [c5_d c4_d c3_d c2_d c1_d c0_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d done_d] [C5_B C4_B C3_B C2_B C1_B C0_B F7_B F6_B F5_B F4_B F3_B F2_B F1_B F0_B DONE_B] dac_pins
* an unknown bit before the reset reads low, as at the operating point
.model dac_pins dac_bridge(out_low=0 out_high='vdd' out_undef=0 t_rise=10n t_fall=10n)
* the residual is read to 1 uV at the input, 128 uV at the outputs (architecture section 5):
* the default reltol; reltol=1e-4 gave the same codes and residual on the prototype
.options reltol=1e-3
* KLU and rshunt as in the dac decks: SG13G2's PSP devices at the code edges
.options klu rshunt=1e12
* 1 fF from every node to ground, a numeric aid far below the extracted nets' own: over
* the 166 runs 8 stopped on timestep too small without it, 3 with it (all ss_3v0_m40),
* and the 774 figures of the runs that end both ways agree (Residual offset: the search
* on the extracted trim, section The stops)
.options cshunt=1e-15
.control
set num_threads=1
* trtol 7 for the XSPICE devices too (ngspice lowers it to 1 where they are present):
* the same codes and residual at half the time points on the prototype
set xtrtol=7
* no file of an earlier run is left to be measured if this one stops
shell rm -f sar_end.txt
* the step bounded to 0.25 us: with 1 us, 45 of SG13G2's 166 runs stopped on timestep
* too small after a code edge, with 0.25 us 13 (Residual offset: the search on the extracted
* trim, section The stops); SKY130's deck is bounded to 1 us
tran 1u 190u 0 0.25u
* the end of the search: V(OUTP) - V(OUTN), the code pins, CMP, done, the supply
let n = length(time) - 1
let t_end = time[n]
let vdiff_v = v(OUTP)[n] - v(OUTN)[n]
let c0 = v(C0)[n]
let c1 = v(C1)[n]
let c2 = v(C2)[n]
let c3 = v(C3)[n]
let c4 = v(C4)[n]
let c5 = v(C5)[n]
let f0 = v(F0)[n]
let f1 = v(F1)[n]
let f2 = v(F2)[n]
let f3 = v(F3)[n]
let f4 = v(F4)[n]
let f5 = v(F5)[n]
let f6 = v(F6)[n]
let f7 = v(F7)[n]
let cmp = v(CMP)[n]
let done = v(DONE)[n]
let vdd_v = v(VDD)[n]
set wr_singlescale
set wr_vecnames
setplot new
let t_end = tran1.t_end
let vdiff_v = tran1.vdiff_v
let c0 = tran1.c0
let c1 = tran1.c1
let c2 = tran1.c2
let c3 = tran1.c3
let c4 = tran1.c4
let c5 = tran1.c5
let f0 = tran1.f0
let f1 = tran1.f1
let f2 = tran1.f2
let f3 = tran1.f3
let f4 = tran1.f4
let f5 = tran1.f5
let f6 = tran1.f6
let f7 = tran1.f7
let cmp = tran1.cmp
let done = tran1.done
let vdd_v = tran1.vdd_v
setscale t_end
wrdata sar_end.txt vdiff_v c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 cmp done vdd_v
* the run's cost: Newton iterations, time points and analysis time, read by
* python3 -m neptrim cost (architecture section 5)
rusage totiter traniter tranpoints time
.endc
"}
