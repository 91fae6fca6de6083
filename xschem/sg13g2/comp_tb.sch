v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comp bench: the comparator's trip points, hysteresis, delay and supply current.
IB from an ideal 1.25 uA source (bias's copy of the fine leg in trim). OUTP and OUTN
around VCM = vdd/2: EP and EN (vcvs on VCM) set V(OUTP) = VCM + V(VD) / 2, V(OUTN) = VCM - V(VD) / 2;
VID sets V(VD). CL: 50 fF on CMP, the SAR's input and its wiring.
Trip points from a slow transient sweep of VID up and down (each point starts from the
last); the hysteresis again from a ramp 30 times as fast; the delay from steps 1 mV past
each trip point; the supply current settled in each state. The deck prints offset_mv, hysteresis_mv, hysteresis_ramp_mv, delay_us and idd_ua.} -400 -600 0 0 0.3 0.3 {}
C {vsource.sym} -500 300 0 0 {name=VDD value='vdd'}
C {lab_pin.sym} -500 270 3 0 {name=l501 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 330 1 0 {name=l502 sig_type=std_logic lab=GND}
C {vsource.sym} -400 300 0 0 {name=VSS value=0}
C {lab_pin.sym} -400 270 3 0 {name=l503 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 330 1 0 {name=l504 sig_type=std_logic lab=GND}
C {isource.sym} -300 300 0 0 {name=IIB value=1.25u}
C {lab_pin.sym} -300 270 3 0 {name=l505 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 330 1 0 {name=l506 sig_type=std_logic lab=IB}
C {vsource.sym} -200 300 0 0 {name=VCM value='vdd/2'}
C {lab_pin.sym} -200 270 3 0 {name=l507 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -200 330 1 0 {name=l508 sig_type=std_logic lab=GND}
C {vsource.sym} -100 300 0 0 {name=VID value="dc 0 pwl(0 0 1 0)"}
C {lab_pin.sym} -100 270 3 0 {name=l509 sig_type=std_logic lab=VD}
C {lab_pin.sym} -100 330 1 0 {name=l510 sig_type=std_logic lab=GND}
C {vcvs.sym} 50 300 0 0 {name=EP value=0.5}
C {lab_pin.sym} 50 270 3 0 {name=l511 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 50 330 1 0 {name=l512 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 10 280 0 0 {name=l513 sig_type=std_logic lab=VD}
C {lab_pin.sym} 10 320 0 0 {name=l514 sig_type=std_logic lab=GND}
C {vcvs.sym} 200 300 0 0 {name=EN value=-0.5}
C {lab_pin.sym} 200 270 3 0 {name=l515 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 330 1 0 {name=l516 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 160 280 0 0 {name=l517 sig_type=std_logic lab=VD}
C {lab_pin.sym} 160 320 0 0 {name=l518 sig_type=std_logic lab=GND}
C {capa.sym} 300 300 0 0 {name=CL value=50f m=1}
C {lab_pin.sym} 300 270 3 0 {name=l519 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 300 330 1 0 {name=l520 sig_type=std_logic lab=GND}
C {gnd.sym} -500 400 0 0 {name=l0 lab=GND}
C {comp.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 10 0 0 {name=l521 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 30 0 0 {name=l522 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 50 0 0 {name=l523 sig_type=std_logic lab=IB}
C {lab_pin.sym} -80 70 0 0 {name=l524 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 90 0 0 {name=l525 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 80 10 2 0 {name=l526 sig_type=std_logic lab=CMP}
C {code_shown.sym} 300 -300 0 0 {name=CONTROL only_toplevel=false value="* tolerances for trip points read to 10 uV on a 3 V swing
.options reltol=1e-5 vntol=1e-7 abstol=1e-13
.control
set num_threads=1
* The trip points: V(OUTP) - V(OUTN) swept slowly from -12 to +12 mV and back, as a
* transient at 0.5 mV a millisecond (10 uV a time step), so that each point starts from
* the last; CMP's half-swing crossings. ngspice's DC sweep does not hold the comparator's
* state under the hsa mode that SKY130 is run in (the report Comparator: drawn,
* extracted and measured, section Trip points).
alter @VID[pwl] = [ 0 -0.012 48m 0.012 96m -0.012 ]
tran 20u 96m 0 20u
let vmid = v(vdd)[0] / 2
set vmid = \\"$&vmid\\"
meas tran trip_up find v(vd) when v(cmp)=$vmid rise=1
meas tran trip_dn find v(vd) when v(cmp)=$vmid fall=1
let offset_mv = (trip_up + trip_dn) / 2 * 1000
let hysteresis_mv = (trip_up - trip_dn) * 1000
let vin_band = (trip_up + trip_dn) / 2
let vin_up = trip_up + 1m
let vin_dn = trip_dn - 1m
let vin_lo = trip_dn - 5m
* kept as variables: a later analysis opens a plot of its own
set offset_mv = \\"$&offset_mv\\"
set hysteresis_mv = \\"$&hysteresis_mv\\"
set vin_band = \\"$&vin_band\\"
set vin_up = \\"$&vin_up\\"
set vin_dn = \\"$&vin_dn\\"
set vin_lo = \\"$&vin_lo\\"
* the second simulation of the hysteresis: a ramp 30 times as fast (15 mV a millisecond)
alter @VID[pwl] = [ 0 -0.012 1.6m 0.012 3.2m -0.012 ]
tran 1u 3.2m 0 1u
meas tran ramp_up find v(vd) when v(cmp)=$vmid rise=1
meas tran ramp_dn find v(vd) when v(cmp)=$vmid fall=1
let hysteresis_ramp_mv = (ramp_up - ramp_dn) * 1000
set hysteresis_ramp_mv = \\"$&hysteresis_ramp_mv\\"
* The delay: CMP starts low (below the band), stays low in the band from 5 us, rises
* after the step to 1 mV past the upper trip point at 10 us, stays high in the band from
* 30 us and falls after the step to 1 mV past the lower trip point at 35 us. The supply
* current is read settled in each of the four states.
alter @VID[pwl] = [ 0 $vin_lo 5u $vin_lo 5.001u $vin_band 10u $vin_band 10.001u $vin_up 30u $vin_up 30.001u $vin_band 35u $vin_band 35.001u $vin_dn 60u $vin_dn ]
tran 2n 60u 0 20n
meas tran t_rise when v(cmp)=$vmid rise=1
meas tran t_fall when v(cmp)=$vmid fall=1
meas tran i_low find i(vdd) at=4.9u
meas tran i_band_low find i(vdd) at=9.9u
meas tran i_high find i(vdd) at=29.9u
meas tran i_band_high find i(vdd) at=34.9u
let delay_up_us = (t_rise - 10.001u) * 1e6
let delay_dn_us = (t_fall - 35.001u) * 1e6
let delay_us = max(delay_up_us, delay_dn_us)
let idd_ua = -min(min(i_low, i_band_low), min(i_high, i_band_high)) * 1e6
echo \\"offset_mv = $offset_mv\\"
echo \\"hysteresis_mv = $hysteresis_mv\\"
echo \\"hysteresis_ramp_mv = $hysteresis_ramp_mv\\"
echo \\"delay_us = $&delay_us\\"
echo \\"delay_up_us = $&delay_up_us\\"
echo \\"delay_dn_us = $&delay_dn_us\\"
echo \\"idd_ua = $&idd_ua\\"
* the run's cost: Newton iterations (the whole deck), time points and analysis time,
* read by python3 -m neptrim cost (architecture section 5)
rusage totiter traniter tranpoints time
.endc
"}
