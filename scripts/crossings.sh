#!/usr/bin/env bash
# The crossings of the specification's ranges, run once outside CI on the extracted cells:
# ss at -40 C and 3.6 V, ff at 85 C and 3.0 V (signoff sim at the slow and fast corners
# with the other supply), and the kit's sf and fs at 27 C and 3.3 V (the tt run's deck
# with the kit's sf or fs MOS models in place of tt (scripts/corner_deck.py), run by hand
# as signoff runs it: SKY130 in ngspice's Spectre mode after its HSPICE mode, SG13G2 with the kit's .spiceinit).
# Usage: scripts/crossings.sh KIT BENCH
# Prints "CASE POINT: name = number ..." per run (a bench with several `at` values, the
# sar bench's vos_inj, runs each) and exits non-zero when a run fails or prints no
# figure. Run folders: build/crossings/KIT/BENCH/CASE/.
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

# the figures of one run folder: the deck's log and, where the bench has a measurement
# (signoff's post), its log
run_figures() {
  local d=$1
  { figures "$d/run.log"; [ ! -f "$d/post.log" ] || figures "$d/post.log"; } | tr -s ' '
}

# signoff's own runs: CASE CORNER VDD; a bench with several `at` values (the sar bench's
# vos_inj) runs each, and each is printed
for c in ss_m40_3v6:ss_3v0_m40:3.6 ff_85_3v0:ff_3v6_85:3.0; do
  IFS=: read -r name corner vdd <<< "$c"
  signoff sim "$config" "$bench" --corner "$corner" --samples 0 --at "vdd=$vdd" \
    --out "$out/$name" > "$out/$name.txt" 2>&1 || true
  runs=$(find "$out/$name/spec/$bench" -name run.log 2>/dev/null | sort || true)
  [ -n "$runs" ] || { echo "$name: FAIL (no run; $out/$name.txt)"; failed=1; continue; }
  for log in $runs; do
    d=$(dirname "$log")
    f=$(run_figures "$d")
    if [ -z "$f" ]; then
      echo "$name $(basename "$d"): FAIL ($f; $out/$name.txt)"; failed=1
    else echo "$name $(basename "$d"): $f"; fi
  done
done

# sf and fs: each tt deck with the kit's sf or fs MOS models, its measurement as signoff's
# post.log.cmd gives it
signoff sim "$config" "$bench" --corner tt --samples 0 --out "$out/tt" > "$out/tt.txt" 2>&1 || true
ttdirs=$(find "$out/tt/spec/$bench" -name run.sp 2>/dev/null | sort | xargs -r -n 1 dirname || true)
[ -n "$ttdirs" ] || { echo "crossings: no tt run of $bench ($out/tt.txt)" >&2; exit 1; }
for p in sf fs; do
  for ttdir in $ttdirs; do
    point=$(basename "$ttdir" | sed "s/^tt/$p/")
    d=$out/$p/$point
    mkdir -p "$d"
    # the deck's netlists and, for the sar bench, the SAR's image that signoff copied in
    cp -r "$ttdir"/. "$d"/
    rm -f "$d"/*.log "$d"/*.log.cmd
    if ! python3 scripts/corner_deck.py "$kit" "$p" "$ttdir/run.sp" "$d/run.sp"; then
      echo "$p $point: FAIL (the tt deck's MOS models could not be replaced)"; failed=1; continue
    fi
    case $kit in
      sky130) printf 'set ngbehavior=hsa\nset ngbehavior=spea\n' > "$d/.spiceinit" ;;
      sg13g2) cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$d/" ;;
    esac
    (cd "$d" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || true
    rc=0
    if [ -f "$ttdir/post.log.cmd" ]; then
      (SIGNOFF_DIR=$(cd "$d" && pwd) bash "$ttdir/post.log.cmd" > "$d/post.log" 2>&1) || rc=$?
    fi
    f=$(run_figures "$d")
    if [ -z "$f" ] || [ "$rc" -ne 0 ]; then echo "$p $point: FAIL ($f; $d)"; failed=1
    else echo "$p $point: $f"; fi
  done
done
exit $failed
