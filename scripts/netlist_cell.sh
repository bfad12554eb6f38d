#!/usr/bin/env bash
# Netlist one xschem leaf cell as a parameterised subcircuit
set -euo pipefail

cell=$1
out=$2
here=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/xschem.XXXXXX")
trap 'rm -rf "$work"' EXIT

# Give xschem a private home, as parallel runs without one can exit with no netlist
mkdir -p "$work/home/.xschem"

# Instantiate the symbol once, because only a hierarchical netlist carries the symbol's parameters
cat > "$work/wrap.sch" <<SCH
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$cell.sym} 0 0 0 0 {name=x1}
SCH

HOME="$work/home" PDK=ihp-sg13g2 xschem -n -s -q -x \
  --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$here/xschem" \
  -o "$work" -N wrap.spice "$work/wrap.sch" < /dev/null > "$work/xschem.log" 2>&1 || true

# Judge the run by its netlist and log, as xschem exits non-zero on a sound hierarchical netlist
if grep -qi "error\|not found\|cannot" "$work/xschem.log"; then
  cat "$work/xschem.log" >&2
  exit 1
fi

# Keep the subcircuits and drop the wrapper
[ -s "$work/wrap.spice" ] || { echo "xschem wrote no netlist for $cell" >&2; exit 1; }
grep -q "^\.subckt $cell " "$work/wrap.spice" || { echo "netlist of $cell has no .subckt $cell" >&2; exit 1; }
{
  echo "* $cell, netlisted by xschem from xschem/$cell.sch (generated, do not edit)"
  awk 'done { print } /^\*\*\.ends/ { done = 1 }' "$work/wrap.spice" | grep -v '^\.end$'
} > "$out"
