* Bias operating point on SKY130 at one corner: IREF = 1 uA into the reference (4 cascoded
* units, a diode at the cascode's drain), VC from the diode MVC fed through the PMOS mirror,
* and one unit of the array at VCM through its switch. Prints the unit's current and the
* Vds that VC leaves its current source (the sizing table quotes them), and the current
* that the fine mirror MP3 sources into the fine ladder's bias diode (held here by a source
* at about the diode's voltage).
* Run: make sizing (the target sets CORNER, TEMP and VDD for tt, ss_3v0_m40 and ff_3v6_85).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD
.subckt unit D VB VC VS
xm1 x VB VS 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xm2 D VC x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1
.ends
vdd vdd 0 {vdd}
iref vdd vb 1u
xr1 vb vb vc 0 unit
xr2 vb vb vc 0 unit
xr3 vb vb vc 0 unit
xr4 vb vb vc 0 unit
xleg pg vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=20
xp1 pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4
xp2 vc pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4
xp3 if pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=4
* the fine mirror into a source at about the fine ladder's diode voltage
vif if 0 1.43
xvc vc vc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
vcm cm 0 {vdd/2}
xu1 d vb vc 0 unit
xsw cm vdd d 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.control
set num_threads=1
op
let bias_vb_v = v(vb)
let bias_vc_v = v(vc)
let unit_vds_v = v(xu1.x)
let unit_current_ua = -i(vcm) * 1e6
let bias_idd_ua = -i(vdd) * 1e6
let fine_mirror_ua = i(vif) * 1e6
echo "bias_vb_v = $&bias_vb_v"
echo "bias_vc_v = $&bias_vc_v"
echo "unit_vds_v = $&unit_vds_v"
echo "unit_current_ua = $&unit_current_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "fine_mirror_ua = $&fine_mirror_ua"
.endc
.end
