#!/usr/bin/env bash
# Netlist xschem leaf cells
set -euo pipefail
out=${1:?usage: netlist.sh OUTDIR CELL...}
shift
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
root=$(cd "$(dirname "$0")/.." && pwd)
for cell in "$@"; do
  echo "netlist $cell"
  xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" \
    --tcl "set undo_type memory; set top_is_subckt 1" \
    -o "$out" "$root/xschem/$cell.sch"
  test -s "$out/$cell.spice" || { echo "no netlist for $cell" >&2; exit 1; }
  grep -q "^\.subckt $cell " "$out/$cell.spice" || { echo "no subcircuit $cell in netlist" >&2; exit 1; }

  # refuse nets that xschem named itself, since a label moved off its pin leaves one
  auto=$(grep -v '^\*' "$out/$cell.spice" | grep -owE 'net[0-9]+' | sort -u | tr '\n' ' ' || true)
  if [ -n "$auto" ]; then
    echo "$cell: unlabelled nets $auto" >&2
    exit 1
  fi
done
