#!/usr/bin/env bash
# Timing of the routed block at tt and ss
set -uo pipefail
if (($# != 3)); then
  echo "timing: usage: $0 NETLIST SPEF|none OUT_FOLDER" >&2
  exit 1
fi
root=$(cd "$(dirname "$0")/.." && pwd)
command -v sta >/dev/null || { echo "timing: sta is not on PATH" >&2; exit 1; }

# Default to the block's files
export TIMING_NETLIST=$1 TIMING_SPEF=$2 TIMING_OUT=$3
export TIMING_TOP=${TIMING_TOP:-bist}
export TIMING_SDC=${TIMING_SDC:-$root/block/bist.sdc}
export TIMING_LIB_TT=${TIMING_LIB_TT:-$root/lib/elstak_typ_3p30V_25C.lib}
export TIMING_LIB_SS=${TIMING_LIB_SS:-$root/lib/elstak_slow_3p30V_125C.lib}
mkdir -p "$TIMING_OUT" || { echo "timing: cannot make $TIMING_OUT" >&2; exit 1; }
log=$TIMING_OUT/sta.log
rm -f "$TIMING_OUT/timing.txt"

# Run OpenSTA, showing its progress and holding back the verdict
echo "timing of $TIMING_TOP: netlist $TIMING_NETLIST, SPEF $TIMING_SPEF, report in $TIMING_OUT"
sta -no_init -no_splash -exit "$root/block/timing.tcl" 2>&1 | tee "$log" | grep --line-buffered -v '^timing: '
status=${PIPESTATUS[0]}

# Give the verdict
verdict=$(grep -m 1 '^timing: ' "$log")
if ((status != 0)); then
  if [[ -z $verdict ]]; then
    error=$(grep -m 1 -i '^error' "$log")
    verdict="timing: sta ended with status $status${error:+, $error} (see $log)"
  fi
  echo "$verdict" >&2
  exit 1
fi
if [[ $verdict != "timing: $TIMING_TOP meets "* || ! -s $TIMING_OUT/timing.txt ]]; then
  echo "timing: sta ended without a verdict or a report (see $log)" >&2
  exit 1
fi
echo "$verdict"
