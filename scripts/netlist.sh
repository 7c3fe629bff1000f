#!/usr/bin/env bash
# Netlist xschem leaf cells
set -euo pipefail
out=${1:?usage: netlist.sh OUTDIR CELL...}
shift
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
root=$(cd "$(dirname "$0")/.." && pwd)
for cell in "$@"; do
  echo "netlist $cell"
  xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$root/xschem" \
    -o "$out" "$root/xschem/$cell.sch"
  test -s "$out/$cell.spice" || { echo "no netlist for $cell" >&2; exit 1; }
  grep -q "^\.subckt $cell " "$out/$cell.spice" || { echo "no subcircuit $cell in netlist" >&2; exit 1; }
done
