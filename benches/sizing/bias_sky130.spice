* Bias operating point on SKY130 at one corner: IREF = 1 uA into the reference (4 cascoded
* units, a diode at the cascode's drain), VC from the diode MVC fed through the PMOS mirror,
* one unit of the array at VCM through its switch, and the fine branch: the fine leg (5
* cascoded units of the same array) into the diode MPF1, and MPF2 sourcing IF into the fine
* ladder (the library's own netlist of the cell ladder), every leg's top at VCM.
* Prints the unit's current and the Vds that VC leaves its current source, the fine
* mirror's current IF and its ratio to 5 units' current (1 by design), and the ladder's
* total, at the corner's supply and again at 3.0 V and 3.6 V (names ending _3v0, _3v6).
* Run: make sizing (the target sets CORNER, TEMP and VDD for tt, ss_3v0_m40 and ff_3v6_85;
* the ladder's netlist comes from make layouts).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD
.include ../../gds/sky130/ladder.spice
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
xvc vc vc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
* the fine leg and the fine mirror into the ladder's bias diode
xf1 pf vb vc 0 unit
xf2 pf vb vc 0 unit
xf3 pf vb vc 0 unit
xf4 pf vb vc 0 unit
xf5 pf vb vc 0 unit
xpf1 pf pf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20
xpf2 if pf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.34 l=20
vif if vg 0
xl t1 t2 t3 t4 t5 t6 t7 t8 tt vg 0 0 ladder
vlad cm lt 0
v1 lt t1 0
v2 lt t2 0
v3 lt t3 0
v4 lt t4 0
v5 lt t5 0
v6 lt t6 0
v7 lt t7 0
v8 lt t8 0
vt lt tt 0
* one coarse unit at VCM through its switch
vcm cm 0 {vdd/2}
vu cm cu 0
xu1 d vb vc 0 unit
xsw cu vdd d 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
op
let bias_vb_v = v(vb)
let bias_vc_v = v(vc)
let unit_vds_v = v(xu1.x)
let unit_current_ua = i(vu) * 1e6
let bias_idd_ua = -i(vdd) * 1e6
let fine_mirror_ua = i(vif) * 1e6
let fine_mirror_ratio = i(vif) / (5 * i(vu))
let ladder_total_na = i(vlad) * 1e9
let fine_fs_coarse_lsb = i(vlad) * 255 / 256 / i(vu)
echo "bias_vb_v = $&bias_vb_v"
echo "bias_vc_v = $&bias_vc_v"
echo "unit_vds_v = $&unit_vds_v"
echo "unit_current_ua = $&unit_current_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "fine_mirror_ua = $&fine_mirror_ua"
echo "fine_mirror_ratio = $&fine_mirror_ratio"
echo "ladder_total_na = $&ladder_total_na"
echo "fine_fs_coarse_lsb = $&fine_fs_coarse_lsb"
* the same corner at both ends of the supply range
alter vdd = 3.0
alter vcm = 1.5
op
let fine_mirror_ua = i(vif) * 1e6
let fine_mirror_ratio = i(vif) / (5 * i(vu))
let fine_fs_coarse_lsb = i(vlad) * 255 / 256 / i(vu)
let bias_idd_ua = -i(vdd) * 1e6
echo "fine_mirror_ua_3v0 = $&fine_mirror_ua"
echo "fine_mirror_ratio_3v0 = $&fine_mirror_ratio"
echo "fine_fs_coarse_lsb_3v0 = $&fine_fs_coarse_lsb"
echo "bias_idd_ua_3v0 = $&bias_idd_ua"
alter vdd = 3.6
alter vcm = 1.8
op
let fine_mirror_ua = i(vif) * 1e6
let fine_mirror_ratio = i(vif) / (5 * i(vu))
let fine_fs_coarse_lsb = i(vlad) * 255 / 256 / i(vu)
let bias_idd_ua = -i(vdd) * 1e6
echo "fine_mirror_ua_3v6 = $&fine_mirror_ua"
echo "fine_mirror_ratio_3v6 = $&fine_mirror_ratio"
echo "fine_fs_coarse_lsb_3v6 = $&fine_fs_coarse_lsb"
echo "bias_idd_ua_3v6 = $&bias_idd_ua"
.endc
.end
