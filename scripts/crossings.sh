#!/usr/bin/env bash
# The crossings of the specification's ranges, run once outside CI on the extracted cells:
# ss at -40 C and 3.6 V, ff at 85 C and 3.0 V (signoff sim at the slow and fast corners
# with the other supply), and the kit's sf and fs at 27 C and 3.3 V (the tt run's deck
# with the kit's sf or fs MOS models in place of tt (scripts/corner_deck.py), run by hand
# as signoff runs it: SKY130 in ngspice's hsa mode, SG13G2 with the kit's .spiceinit).
# Usage: scripts/crossings.sh KIT BENCH
# Prints "crossing: name = number ..." per case and exits non-zero when a run fails or
# prints no figure. Run folders: build/crossings/KIT/BENCH/CASE/.
set -euo pipefail
cd "$(dirname "$0")/.."

[ $# -eq 2 ] || { echo "usage: $0 KIT BENCH" >&2; exit 2; }
kit=$1
bench=$2
config=signoff/trim_$kit.toml
[ -f "$config" ] || { echo "crossings: no $config" >&2; exit 2; }
out=build/crossings/$kit/$bench
rm -rf "$out"
mkdir -p "$out"

failed=0
# the figures a run printed ("name = number" lines), on one line
figures() {
  local log=$1
  grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' "$log" | tr '\n' ' ' || true
}

# signoff's own runs: CASE CORNER VDD
for c in ss_m40_3v6:ss_3v0_m40:3.6 ff_85_3v0:ff_3v6_85:3.0; do
  IFS=: read -r name corner vdd <<< "$c"
  signoff sim "$config" "$bench" --corner "$corner" --samples 0 --at "vdd=$vdd" \
    --out "$out/$name" > "$out/$name.txt" 2>&1 || true
  log=$(find "$out/$name/spec/$bench" -name run.log 2>/dev/null | head -n 1 || true)
  f=$([ -n "$log" ] && figures "$log")
  if [ -z "$f" ]; then echo "$name: FAIL (no figures; $out/$name.txt)"; failed=1
  else echo "$name: $f"; fi
done

# sf and fs: the tt deck with the kit's sf or fs MOS models
signoff sim "$config" "$bench" --corner tt --samples 0 --out "$out/tt" > "$out/tt.txt" 2>&1 || true
ttdir=$(dirname "$(find "$out/tt/spec/$bench" -name run.sp 2>/dev/null | head -n 1 || true)")
[ -f "$ttdir/run.sp" ] || { echo "crossings: no tt run of $bench ($out/tt.txt)" >&2; exit 1; }
for p in sf fs; do
  d=$out/$p
  mkdir -p "$d"
  cp "$ttdir"/*.spice "$d"/
  if ! python3 scripts/corner_deck.py "$kit" "$p" "$ttdir/run.sp" "$d/run.sp"; then
    echo "$p: FAIL (the tt deck's MOS models could not be replaced)"; failed=1; continue
  fi
  case $kit in
    sky130) printf 'set ngbehavior=hsa\n' > "$d/.spiceinit" ;;
    sg13g2) cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$d/" ;;
  esac
  (cd "$d" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || true
  f=$(figures "$d/run.log")
  if [ -z "$f" ]; then echo "$p: FAIL (no figures; $d/run.log)"; failed=1
  else echo "$p: $f"; fi
done
exit $failed
