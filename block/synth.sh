#!/usr/bin/env bash
# Synthesis of the BIST block
set -euo pipefail
if (($# != 1)); then
  echo "synth: usage: $0 OUT_FOLDER" >&2
  exit 1
fi
command -v yosys >/dev/null || { echo "synth: yosys is not on PATH" >&2; exit 1; }
here=$(cd "$(dirname "$0")" && pwd)
out=$1
mkdir -p "$out"
rm -f "$out/synth.v" "$out/stat.txt"

# Synthesise
export SYNTH_OUT=$out
yosys -c "$here/synth.tcl" >"$out/synth.log" 2>&1 || {
  status=$?
  if ! grep '^synth: ' "$out/synth.log" >&2; then
    error=$(grep -m 1 'ERROR: ' "$out/synth.log" || true)
    echo "synth: yosys ended with status $status${error:+: $error} (see $out/synth.log)" >&2
  fi
  exit 1
}
[[ -s $out/synth.v ]] || { echo "synth: yosys wrote no $out/synth.v (see $out/synth.log)" >&2; exit 1; }

# Check the netlist and print its cell counts
"$here/synth_check.py" "$out/synth.v"
