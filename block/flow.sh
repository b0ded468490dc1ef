#!/usr/bin/env bash
# Place and route of the release 1 block, and its GDS
#
# Usage: block/flow.sh LEF_FOLDER GDS_FOLDER OUT_FOLDER, where OUT_FOLDER holds synth.v
set -euo pipefail
if (($# != 3)); then
  echo "block: usage: $0 LEF_FOLDER GDS_FOLDER OUT_FOLDER" >&2
  exit 1
fi
here=$(cd "$(dirname "$0")" && pwd)
for tool in openroad klayout; do
  command -v $tool >/dev/null || { echo "block: $tool is not on PATH" >&2; exit 1; }
done
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
export BLOCK_LEF=$1 BLOCK_OUT=$3
export BLOCK_NETLIST=$BLOCK_OUT/synth.v
export BLOCK_SDC=$here/bist.sdc
export BLOCK_LIB=$here/../lib/elstak_typ_3p30V_25C.lib
export BLOCK_TECH=$kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export BLOCK_RCX=$platform/IHP_rcx_patterns.rules
gds=$2

# Place and route
rm -f "$BLOCK_OUT"/6_final.*
echo "block: place and route in OpenROAD (log in $BLOCK_OUT/flow.log)"
openroad -no_init -no_splash -exit "$here/flow.tcl" >"$BLOCK_OUT/flow.log" 2>&1 || {
  status=$?
  if ! grep '^block: ' "$BLOCK_OUT/flow.log" >&2; then
    error=$(grep -m 1 '^Error: ' "$BLOCK_OUT/flow.log" || true)
    echo "block: openroad ended with status $status${error:+, ${error#Error: }} (see $BLOCK_OUT/flow.log)" >&2
  fi
  exit 1
}
grep '^block: \|^die\|^core\|^cell\|^util\|^wire' "$BLOCK_OUT/flow.log"

# Write the routed netlist
openroad -no_init -no_splash -exit "$here/netlist.tcl" >"$BLOCK_OUT/netlist.log" 2>&1 \
  || { echo "block: the routed netlist could not be written (see $BLOCK_OUT/netlist.log)" >&2; exit 1; }
[[ -s $BLOCK_OUT/6_final.v ]] || { echo "block: openroad wrote no $BLOCK_OUT/6_final.v" >&2; exit 1; }

# Write the GDS from the library's own cells
klayout -b -r "$here/gds.py" -rd def="$BLOCK_OUT/6_final.def" -rd lef="$BLOCK_LEF" -rd gds="$gds" \
  -rd tech="$BLOCK_TECH" -rd map="$platform/sg13g2.map" -rd out="$BLOCK_OUT/6_final.gds"
