#!/usr/bin/env bash
# Seconds per clock of the whole netlist
set -euo pipefail

out=build/signoff/seconds
signoff sim signoff/pecan_notch.toml clocks20 --corner tt -j 1 --out "$out"
log=$(find "$out/spec/clocks20" -name run.log | head -n 1)
[ -n "$log" ] || { echo "no run log of bench clocks20" >&2; exit 1; }

# analysis time alone, without loading the models
seconds=$(sed -n 's/^Total analysis time (seconds) = *\([0-9.eE+-]*\).*/\1/p' "$log" | tail -n 1)
[ -n "$seconds" ] || { echo "no analysis time in $log" >&2; exit 1; }
echo "analysis time of 22 clocks: $seconds s"
echo "seconds per clock: $(python3 -c "print(f'{$seconds / 22:.2f}')")"
