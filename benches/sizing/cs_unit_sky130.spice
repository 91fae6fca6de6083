* cs_unit sizing on SKY130 (tt, 27 C): the gate voltage that gives Iu = 0.25 uA, the
* overdrive and Vdsat there, and the current with the cascode at VC = 1.8 V, drain 1.65 V.
* Run: make sizing (needs PDK_ROOT). Prints name = number.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* reference: one diode-like sweep of the current-source device alone, Vds = 0.6 V
vdr dr 0 0.6
vgr gr 0 1.167
xr dr gr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
* the unit: current source below, cascode above
vd d 0 1.65
vb b 0 1.167
vc c 0 1.8
xm1 x b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xm2 d c x 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1
.control
set num_threads=1
dc vgr 1.0 1.4 0.001
let ir = -i(vdr)
meas dc vgs_for_iu_v when ir=0.25e-6
set vgs_iu = "$&vgs_for_iu_v"
op
let unit_current_ua = -i(vd) * 1e6
let vth_v = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let overdrive_v = 1.167 - vth_v
let vdsat_v = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vds_source_v = v(x)
echo "vgs_for_iu_v = $vgs_iu"
echo "unit_current_ua = $&unit_current_ua"
echo "vth_v = $&vth_v"
echo "overdrive_v = $&overdrive_v"
echo "vdsat_v = $&vdsat_v"
echo "vds_source_v = $&vds_source_v"
.endc
.end
