* The fine M-2M ladder (the library's own netlist of the cell ladder) at one corner: its
* bias diode fed 1.25 uA (the fine mirror's nominal), every leg's top and the termination
* held at one potential VE, swept from 1.15 V to 2.15 V (VCM -0.5 V to +0.5 V at 3.3 V).
* Prints the diode's gate voltage, the ladder's total, leg 1's share of it (0.5 ideal) and
* how far leg 1's share moves when the legs' ends move by 1 V (the fdac schematic's note).
* Run: make sizing (the target sets CORNER, TEMP and VDD; the ladder's netlist comes from make layouts).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD
.include ../../gds/sky130/ladder.spice
xl t1 t2 t3 t4 t5 t6 t7 t8 tt vg 0 0 ladder
ifd 0 vg 1.25u
v1 ve t1 0
v2 ve t2 0
v3 ve t3 0
v4 ve t4 0
v5 ve t5 0
v6 ve t6 0
v7 ve t7 0
v8 ve t8 0
vt ve tt 0
ve ve 0 {vdd/2}
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
op
let total = i(v1)+i(v2)+i(v3)+i(v4)+i(v5)+i(v6)+i(v7)+i(v8)+i(vt)
let ladder_vg_v = v(vg)
let ladder_total_na = total * 1e9
let leg1_share = i(v1) / total
let leg8_share_lsb = i(v8) / total * 256
echo "ladder_vg_v = $&ladder_vg_v"
echo "ladder_total_na = $&ladder_total_na"
echo "leg1_share = $&leg1_share"
echo "leg8_share_lsb = $&leg8_share_lsb"
dc ve 1.15 2.15 1
let tot = i(v1)+i(v2)+i(v3)+i(v4)+i(v5)+i(v6)+i(v7)+i(v8)+i(vt)
let share = i(v1) / tot
let leg1_share_shift_ppm_per_v = (share[1] - share[0]) * 1e6
echo "leg1_share_shift_ppm_per_v = $&leg1_share_shift_ppm_per_v"
.endc
.end
