#!/usr/bin/env bash
# Cases of the placed-block checks: each must pass or fail with its own line
#
# Usage: block/check_placed_cases.sh LEF_FOLDER OUT_FOLDER
set -uo pipefail
lef=${1:?usage: $0 LEF_FOLDER OUT_FOLDER}
out=${2:?usage: $0 LEF_FOLDER OUT_FOLDER}
here=$(cd "$(dirname "$0")" && pwd)
cases=$here/../tests/cases/block/placed
tech=${PLACED_TECH:-${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef}
command -v openroad >/dev/null || { echo "placed cases: openroad is not on PATH" >&2; exit 1; }
rm -rf "$out" && mkdir -p "$out"
failures=0
count=0

# run NAME CHECKS DEF: the check's status, with its output in OUT/NAME.out
run() {
  PLACED_DEF=$3 PLACED_LEF=$lef PLACED_TECH=$tech PLACED_CHECKS=$2 \
    openroad -no_init -no_splash -exit "$here/check_placed.tcl" >"$out/$1.out" 2>&1
}

# passes NAME CHECKS DEF
passes() {
  count=$((count + 1))
  if run "$@"; then
    echo "placed case $1: passes ($(grep '^placed: ' "$out/$1.out" | tail -n 1))"
  else
    echo "placed case $1: failed, and it must pass:"
    grep "^placed: " "$out/$1.out"
    failures=$((failures + 1))
  fi
}

# fails NAME CHECKS DEF LINE
fails() {
  count=$((count + 1))
  if run "$1" "$2" "$3"; then
    echo "placed case $1: passed, and it must fail"
    failures=$((failures + 1))
  elif ! grep -qF -- "$4" "$out/$1.out"; then
    echo "placed case $1: failed without '$4':"
    grep "^placed: " "$out/$1.out"
    failures=$((failures + 1))
  else
    echo "placed case $1: fails with $(grep -F -- "$4" "$out/$1.out" | head -n 1)"
  fi
}

passes exact_pitch rows "$cases/exact_pitch.def"
fails inner_one_site_past rows "$cases/inner_one_site_past.def" \
  "placed: row ROW_1 at y 5.04 um has TAPs 89 sites apart at x 0.0 um, over 88"
fails edge_one_site_past rows "$cases/edge_one_site_past.def" \
  "placed: row ROW_0 at y 0.0 um has TAPs 45 sites apart at x 0.0 um, over 44"
fails no_start rows "$cases/no_start.def" "placed: row ROW_1 at y 5.04 um does not start with a TAP"
fails no_end rows "$cases/no_end.def" "placed: row ROW_1 at y 5.04 um does not end with a TAP"
passes with_fill "rows cells" "$cases/with_fill.def"
fails no_fill "rows cells" "$cases/no_fill.def" "placed: the placement holds no FILL"
fails unplaced routes "$cases/unplaced.def" "placed: 1 instances or ports are not placed: INV_S1_9"
fails unrouted routes "$cases/unrouted.def" "placed: 1 nets are not routed: y"
passes routed routes "$cases/routed.def"
fails missing_def rows "$out/nosuch.def" "placed: no DEF $out/nosuch.def"
head -n 12 "$cases/exact_pitch.def" >"$out/garbled.def"
echo "COMPONENTS 8 ;" >>"$out/garbled.def"
echo "- TAP_0 TAP + PLACED ( 0 0" >>"$out/garbled.def"
fails garbled_def rows "$out/garbled.def" "placed: "
fails unknown_check "rows nokit" "$cases/exact_pitch.def" "placed: PLACED_CHECKS is 'rows nokit'"

if ((failures > 0)); then
  echo "placed cases: $failures of $count did not do as they must"
  exit 1
fi
echo "placed cases: all $count pass or fail as they must"
