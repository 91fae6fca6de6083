#!/usr/bin/env bash
# Netlist one xschem schematic to a SPICE subcircuit for LVS, or a testbench to its deck.
# Usage: scripts/netlist_xschem.sh CELL OUTDIR [KIT]
#   reads xschem/KIT/CELL.sch, writes OUTDIR/CELL.spice holding ".subckt CELL <ports>".
#   A CELL named *_tb is a testbench: its deck is netlisted as a top level (no .subckt
#   around it) and must hold the control block of its measurement.
set -euo pipefail

out=
# A failed run leaves no netlist behind, so make does not take it as built.
die() { echo "netlist_xschem: $*" >&2; [ -z "$out" ] || rm -f "$out"; exit 1; }

[ $# -ge 2 ] && [ $# -le 3 ] || die "usage: $0 CELL OUTDIR [KIT]"
cell=$1
outdir=$2
kit=${3:-sky130}

[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
# The kits' xschemrc files build their paths from $PDK (sky130A, ihp-sg13g2); a PDK left
# over from another kit would put that kit's symbols on the path and make the rc file stop
# half-way, so PDK is set for the kit netlisted.
case $kit in
  sky130) pdk=sky130A ;;
  sg13g2) pdk=ihp-sg13g2 ;;
  *) die "unknown kit '$kit'" ;;
esac
rcfile=$PDK_ROOT/$pdk/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || die "kit xschemrc not found: $rcfile"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
libdir=$root/xschem/$kit
sch=$libdir/$cell.sch
[ -f "$sch" ] || die "no schematic $sch"

mkdir -p "$HOME/.xschem" "$outdir"
outdir=$(cd "$outdir" && pwd)
out=$outdir/$cell.spice
log=$(mktemp)
trap 'rm -f "$log"' EXIT
rm -f "$out"

# lvs_netlist: device lines from lvs_format and the top as a real .subckt.
# undo_type memory: runs started together do not share an undo directory.
# bespice_listen_port {}: no TCP listener, which parallel runs would fight over.
# The kit's folder is on the symbol path so that cells find each other's symbols.
case $cell in
  *_tb) tcl="set undo_type memory; set lvs_netlist 0; set top_is_subckt 0" ;;
  *) tcl="set undo_type memory; set lvs_netlist 1; set top_is_subckt 1" ;;
esac
tcl="$tcl; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH {:$libdir}"

if ! PDK=$pdk xschem -n -s -q -x -r --rcfile "$rcfile" --tcl "$tcl" \
     -o "$outdir" -N "$cell.spice" "$sch" </dev/null >"$log" 2>&1; then
  cat "$log" >&2
  die "xschem failed on $sch"
fi
# xschem goes on netlisting when its rc file stops on an error; the paths may then be wrong.
if grep -q "Tcl_AppInit() error" "$log"; then
  cat "$log" >&2
  die "the kit's xschemrc did not run to its end: $rcfile"
fi

[ -s "$out" ] || { cat "$log" >&2; die "no netlist written to $out"; }
case $cell in
  # xschem cuts a code block short at an unescaped double quote, and says nothing
  *_tb) grep -qi "^\.control" "$out" || die "$out has no .control block"
        grep -qi "^\.endc" "$out" || die "$out: its .control block has no .endc (cut short?)" ;;
  *) grep -qiE "^\.subckt[[:space:]]+$cell([[:space:]]|$)" "$out" \
       || die "$out has no '.subckt $cell' line" ;;
esac
# xschem exits 0 even when a symbol is not found; it leaves a comment instead.
if grep -q "IS MISSING" "$out" || grep -q "Symbol not found" "$log"; then
  grep -h "IS MISSING\|Symbol not found" "$out" "$log" >&2 || true
  die "$out refers to a symbol xschem could not find"
fi

# The path comments name this checkout; drop them so the netlist is the same anywhere.
sed -i '/^\*\* s[cy][hm]_path:/d' "$out"
echo "netlist_xschem: wrote $out"
