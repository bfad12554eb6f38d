#!/usr/bin/env bash
# Picture of a leaf schematic
set -euo pipefail

cell=${1:?usage: scripts/schematic_png.sh CELL OUT.png [WIDTH]}
out=${2:?usage: scripts/schematic_png.sh CELL OUT.png [WIDTH]}
width=${3:-1200}
here=$(cd "$(dirname "$0")/.." && pwd)
build=$here/build/schematic
work=$(mktemp -d "${TMPDIR:-/tmp}/schematic_png.XXXXXX")
trap 'rm -rf "$work"' EXIT
mkdir -p "$build" "$work/home/.xschem"

# Export the sheet as SVG in the light colour scheme
echo "$cell: exporting xschem/$cell.sch"
HOME="$work/home" xschem -q -x \
  --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl "set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$here/xschem" \
  --svg --plotfile "$work/$cell.svg" "$here/xschem/$cell.sch" < /dev/null > "$work/xschem.log" 2>&1 || true
if [ ! -s "$work/$cell.svg" ] || grep -qi "not found" "$work/xschem.log"; then
  cat "$work/xschem.log" >&2
  echo "$cell: xschem wrote no usable SVG" >&2
  exit 1
fi

# Inline the style classes, name a font and widen the lines
# ImageMagick's own SVG renderer stops on xschem's style classes ('vector graphics nested too deeply')
# and has no default font.
python3 - "$work/$cell.svg" "$build/$cell.svg" <<'PY'
import re
import sys

svg = open(sys.argv[1]).read()
styles = {}
for name, body in re.findall(r'\.(l\d+)\{([^}]*)\}', svg):
    body = ' '.join(body.split())
    width = re.search(r'stroke-width: ([\d.]+);', body)
    if width:
        body = body.replace(width.group(0), 'stroke-width: %.4g;' % (2 * float(width.group(1))))
    styles[name] = body


def inline(match):
    return 'style="%s %s"' % (styles[match.group(1)], match.group(3) or '')


svg = re.sub(r'class="(l\d+)"( style="([^"]*)")?', inline, svg)
svg = svg.replace('<text fill=', '<text font-family="DejaVu Sans" fill=')
open(sys.argv[2], 'w').write(svg)
PY

# Convert in build/ and copy out
convert -density 300 "$build/$cell.svg" -resize "${width}x" -strip +dither -colors 255 PNG8:"$build/${cell}_schematic.png"
cp "$build/${cell}_schematic.png" "$out"
echo "$cell: $out, $(identify -format '%wx%h' "$out") pixels, $(stat -c %s "$out") bytes"
