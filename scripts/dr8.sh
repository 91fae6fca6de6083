#!/usr/bin/env bash
# DR-8, outside CI: one sar run in which one coarse step is 1.4 LSB. A bench-side sink
# (BDR8) draws 0.4 x 2 x 250 nA more from OUTP at every coarse code of 55 and above, read
# from the code pins, so the 54 to 55 step is 1.4 coarse LSB (70 mV at the outputs). At
# vos_inj = +9 mV the search ended at C = 55 with about 39 mV left (tt, both kits), more
# than the 20 mV the sink takes, so the run takes vos_inj = +8.8 mV: 25.6 mV less at the
# outputs, about 14 mV left at C = 55 without the sink (computed from those figures, not
# run), so that with it the search should
# end at C = 54 with a coarse residue of about 1.3 LSB for the fine range (2.5 LSB,
# started at F = 0) to cover.
# Usage: scripts/dr8.sh KIT   (after `signoff sim signoff/trim_KIT.toml sar`, whose tt run
# at vos_inj = +9 mV it copies: its extracted netlist, header and SAR image)
set -euo pipefail
kit=${1:?usage: scripts/dr8.sh KIT}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
src=$root/build/signoff/trim_$kit.sim.sar/spec/sar/tt_vos_inj_0.009
init=$root/build/signoff/trim_$kit.sim.sar/spice
[ -f "$src/run.sp" ] || { echo "dr8: no sar run at $src (run signoff sim signoff/trim_$kit.toml sar first)" >&2; exit 2; }
out=$root/build/dr8/$kit
rm -rf "$out"; mkdir -p "$out"
cp "$src"/cells.spice "$src"/cosim* "$out"/
# the extra sink goes in before the control block
awk '/^\.control/ && !done { print "* DR-8: 0.4 coarse LSB more sunk from OUTP at C >= 55 (bench-side)"
  print "BDR8 OUTP VSS I = 200n * (((v(C0) + 2*v(C1) + 4*v(C2) + 8*v(C3) + 16*v(C4) + 32*v(C5)) / v(VDD)) > 54.5 ? 1 : 0)"
  done = 1 } { print }' "$src/run.sp" | sed 's/^\.param vos_inj=0\.009$/.param vos_inj=0.0088/' > "$out/run.sp"
[ "$(grep -c '^\.param vos_inj=0\.0088$' "$out/run.sp")" -ge 1 ] && ! grep -q '^\.param vos_inj=0\.009$' "$out/run.sp" \
  || { echo "dr8: could not set vos_inj in the deck" >&2; exit 2; }
grep -q '^BDR8 ' "$out/run.sp" || { echo "dr8: the deck has no control block" >&2; exit 2; }
(cd "$out" && SPICE_USERINIT_DIR=$init ngspice -b run.sp > run.log 2>&1) || { echo "dr8: ngspice failed, see $out/run.log" >&2; exit 1; }
if grep -q "Error" "$out/run.log"; then echo "dr8: ngspice reported an error, see $out/run.log" >&2; exit 1; fi
echo "dr8 ($kit, tt, vos_inj = +8.8 mV, the 54 to 55 step at 1.4 LSB):"
python3 -m neptrim measure sar "$out/sar_end.txt"
