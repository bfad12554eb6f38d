#!/usr/bin/env bash
# Schematic netlist against an earlier revision
set -uo pipefail

cell=${1:?usage: scripts/schematic_match.sh CELL [REV]}
rev=${2:-06de9b6}
here=$(cd "$(dirname "$0")/.." && pwd)
setup=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
work=$(mktemp -d "${TMPDIR:-/tmp}/schematic_match.XXXXXX")
trap 'rm -rf "$work"' EXIT

fail() { echo "$cell: $*"; exit 1; }

[ -f "$setup" ] || fail "no netgen setup at $setup"
[ -f "$here/xschem/$cell.sch" ] || fail "no xschem/$cell.sch in the work tree"
git -C "$here" cat-file -e "$rev:xschem/$cell.sch" 2>/dev/null || fail "no xschem/$cell.sch at $rev"

# Netlist the cell at REV with that revision's symbols and children
mkdir -p "$work/old/scripts"
git -C "$here" archive "$rev" xschem | tar -x -C "$work/old" || fail "cannot export xschem/ at $rev"
cp "$here/scripts/netlist_cell.sh" "$work/old/scripts/"
"$work/old/scripts/netlist_cell.sh" "$cell" "$work/old.spice" > "$work/old.log" 2>&1 \
  || fail "netlisting at $rev failed: $(tail -1 "$work/old.log")"
"$here/scripts/netlist_cell.sh" "$cell" "$work/new.spice" > "$work/new.log" 2>&1 \
  || fail "netlisting the work tree failed: $(tail -1 "$work/new.log")"

# Compare devices, sizes and nets
(cd "$work" && netgen -batch lvs "old.spice $cell" "new.spice $cell" "$setup" comp.out) \
  > "$work/netgen.log" 2>&1 < /dev/null || fail "netgen failed: $(tail -1 "$work/netgen.log")"
[ -s "$work/comp.out" ] || fail "netgen wrote no report"
final=$(sed -n '/^Final result/,$p' "$work/comp.out" | tr '\n' ' ')
counts=$(grep -E '^Circuit 1 contains [0-9]+ devices' "$work/netgen.log" | tail -1)
nets=$(grep -E '^Circuit 1 contains [0-9]+ nets' "$work/netgen.log" | tail -1)
read -r d1 d2 <<< "$(sed -E 's/.*contains ([0-9]+) devices.*contains ([0-9]+) devices.*/\1 \2/' <<< "$counts")"
read -r n1 n2 <<< "$(sed -E 's/.*contains ([0-9]+) nets.*contains ([0-9]+) nets.*/\1 \2/' <<< "$nets")"
[ -n "${d1:-}" ] && [ -n "${n1:-}" ] || fail "netgen report has no device or net counts"

problems=()
{ grep -q 'Circuits match' <<< "$final" && ! grep -qi 'do not match' <<< "$final"; } \
  || problems+=("netgen: ${final:-no final result}")
grep -qi 'property errors' <<< "$final" && problems+=("netgen: property errors")
grep -q 'failed pin matching' "$work/comp.out" && problems+=("netgen: pins do not match")
[ "$d1" = "$d2" ] || problems+=("devices $d1 at $rev, $d2 now")
[ "$n1" = "$n2" ] || problems+=("nets $n1 at $rev, $n2 now")

# Compare device names, models and parameter text, because the kit's setup ignores ng and names
devices() {
  awk '/^\.subckt/ { sub_ = $2; print; next }
       /^\.ends/ { sub_ = ""; next }
       /^[*.+]/ || NF == 0 || sub_ == "" { next }
       { model = ""; params = ""
         for (i = 2; i <= NF; i++) if (index($i, "=")) params = params " " $i; else model = $i
         print sub_, $1, model params }' "$1" | sort
}
devices "$work/old.spice" > "$work/old.dev"
devices "$work/new.spice" > "$work/new.dev"
if ! cmp -s "$work/old.dev" "$work/new.dev"; then
  problems+=("device text differs: $(diff "$work/old.dev" "$work/new.dev" | grep '^[<>]' | head -3 | tr '\n' ';')")
fi

if [ ${#problems[@]} -eq 0 ]; then
  echo "$cell: netlists match ($d1 devices, $n1 nets; names, models and parameters as at $rev)"
else
  (IFS=';'; echo "$cell: netlists differ from $rev: ${problems[*]}")
  sed -n '/^Final result/,$p' "$work/comp.out" >&2
  exit 1
fi
