#!/usr/bin/env bash
# Pin-access test: runs block/pin_access.tcl in OpenROAD
#
# Usage: block/pin_access.sh LEF_FOLDER OUT_FOLDER CELL...
set -euo pipefail
if (($# < 3)); then
  echo "pin access: usage: $0 LEF_FOLDER OUT_FOLDER CELL..." >&2
  exit 1
fi
command -v openroad >/dev/null || { echo "pin access: openroad is not on PATH" >&2; exit 1; }
[[ -d $1 ]] || { echo "pin access: no LEF folder $1" >&2; exit 1; }
export PIN_ACCESS_LEF=$1 PIN_ACCESS_OUT=$2
shift 2
export PIN_ACCESS_CELLS="$*"
export PIN_ACCESS_TECH=${PIN_ACCESS_TECH:-${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef}
mkdir -p "$PIN_ACCESS_OUT"
openroad -no_init -no_splash -exit "$(dirname "$0")/pin_access.tcl" >"$PIN_ACCESS_OUT/openroad.log" 2>&1 || {
  status=$?
  if ! grep '^pin access: ' "$PIN_ACCESS_OUT/openroad.log" >&2; then
    error=$(grep -m 1 '^Error: ' "$PIN_ACCESS_OUT/openroad.log" || true)
    echo "pin access: openroad ended with status $status${error:+, ${error#Error: }} (see $PIN_ACCESS_OUT/openroad.log)" >&2
  fi
  exit 1
}
grep -v '^\[\|^OpenROAD\|^Features\|^This program\|^Components' "$PIN_ACCESS_OUT/openroad.log" || true
