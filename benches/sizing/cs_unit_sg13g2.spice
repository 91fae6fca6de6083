* cs_unit sizing on SG13G2 (tt, 27 C): the gate voltage that gives Iu = 0.25 uA, the
* overdrive and Vdsat there, and the current with the cascode at VC = 1.8 V, drain 1.65 V.
* Run: make sizing KIT=sg13g2 (needs PDK_ROOT; the kit's .spiceinit loads the PSP models).
* Prints name = number.
.lib cornerMOShv.lib mos_tt
* reference: a sweep of the current-source device alone, Vds = 0.6 V
vdr dr 0 0.6
vgr gr 0 0.971
xr dr gr 0 0 sg13_hv_nmos w=0.84u l=20u ng=1 m=1
* the unit: current source below, cascode above
vd d 0 1.65
vb b 0 0.971
vc c 0 1.8
xm1 x b 0 0 sg13_hv_nmos w=0.84u l=20u ng=1 m=1
xm2 d c x 0 sg13_hv_nmos w=0.84u l=1u ng=1 m=1
.control
set num_threads=1
dc vgr 0.6 1.4 0.001
let ir = -i(vdr)
meas dc vgs_for_iu_v when ir=0.25e-6
set vgs_iu = "$&vgs_for_iu_v"
op
let unit_current_ua = -i(vd) * 1e6
let vth_v = @n.xm1.nsg13_hv_nmos[vth]
let overdrive_v = 0.971 - vth_v
let vdsat_v = @n.xm1.nsg13_hv_nmos[vdss]
let vds_source_v = v(x)
echo "vgs_for_iu_v = $vgs_iu"
echo "unit_current_ua = $&unit_current_ua"
echo "vth_v = $&vth_v"
echo "overdrive_v = $&overdrive_v"
echo "vdsat_v = $&vdsat_v"
echo "vds_source_v = $&vds_source_v"
.endc
.end
