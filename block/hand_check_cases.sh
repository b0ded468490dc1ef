#!/usr/bin/env bash
# Cases of the block hand check
set -uo pipefail
out=${1:?usage: $0 OUT_FOLDER [BLOCK_FOLDER]}
here=$(cd "$(dirname "$0")" && pwd)
block=${2:-$here/../build/block}
check=$here/hand_check.py
doctor=$here/../tests/cases/block/hand/doctor.py
rm -rf "$out" && mkdir -p "$out"
out=$(cd "$out" && pwd)
failures=0
count=0

# Pass the real block
count=$((count + 1))
if python3 "$check" "$block" >"$out/real.out" 2>"$out/real.err"; then
  echo "hand case real: passes with $(tail -n 1 "$out/real.out")"
else
  echo "hand case real: failed, and it must pass:"
  cat "$out/real.err"
  echo "hand cases: the real block fails, so no doctored copy can be made from its figures"
  exit 1
fi

# expect_fail NAME LINE: the doctored copy NAME must fail, and its first line on standard error
# must match the extended regular expression LINE
expect_fail() {
  local name=$1 line=$2
  local folder=$out/$name
  count=$((count + 1))
  if ! python3 "$doctor" "$block" "$out/real.out" "$folder" "$name" 2>"$out/$name.doctor"; then
    echo "hand case $name: no copy: $(cat "$out/$name.doctor")"
    failures=$((failures + 1))
    return
  fi
  python3 "$check" --lef "$folder/lef" "$folder" >"$out/$name.out" 2>"$out/$name.err"
  local status=$?
  local first
  first=$(head -n 1 "$out/$name.err")
  if ((status == 0)); then
    echo "hand case $name: passed, and it must fail"
    failures=$((failures + 1))
  elif ! grep -qE -- "$line" <<<"$first"; then
    echo "hand case $name: failed without '$line':"
    cat "$out/$name.err"
    failures=$((failures + 1))
  else
    echo "hand case $name: fails with $first"
  fi
}

# Area and utilisation
expect_fail area_doubled '^hand check: cell area without FILL: report \S+ um2 and hand \S+ um2 differ .*\(ratio 2\.0000\)$'
expect_fail area_past '^hand check: cell area without FILL: report \S+ um2 and hand \S+ um2 differ .*\(ratio 1\.0000\)$'
expect_fail lef_doubled '^hand check: cell area without FILL: report \S+ um2 and hand \S+ um2 differ .*\(ratio 0\.[0-9]+\)$'
expect_fail utilisation_doubled '^hand check: utilisation: report \S+ % and hand \S+ % differ .*\(ratio (1\.99|2\.00)[0-9]*\)$'
expect_fail utilisation_past '^hand check: utilisation: report \S+ % and hand \S+ % differ by more than 0\.1 percentage point \(ratio 1\.00[0-9]*\)$'
expect_fail report_missing '^hand check: no flow report .*/report\.txt$'
expect_fail report_garbled "^hand check: unparsed line [0-9]+ in .*/report\.txt: 'cells NAND2_S1 [0-9]+'"
expect_fail lef_missing '^hand check: no LEF size of NAND2_S1'
expect_fail lef_garbled '^hand check: unparsed SIZE line [0-9]+ in .*/NAND2_S1\.lef'

# Wire length
expect_fail wire_doubled '^hand check: wire length: report \S+ um and hand \S+ um differ .*\(ratio (1\.99|2\.00)[0-9]*\)$'
expect_fail wire_past "^hand check: wire length: report \S+ um and hand \S+ um differ by more than 1 um, the report's rounding"
expect_fail def_without_nets '^hand check: .*/6_final\.def has no NETS section$'
expect_fail def_point_garbled '^hand check: .*/6_final\.def holds a routed point \(x[0-9]+ [0-9*]+\) that is not a number$'

# Cell delays at ss
expect_fail clk_to_q_doubled '^hand check: DFFR_\w+ \S+ CLK to Q rise at ss: .*\(ratio (1\.9[5-9]|2\.0[0-4])[0-9]*\)$'
expect_fail clk_to_q_edge_swapped '^hand check: DFFR_\w+ \S+ CLK to Q fall at ss: report '
expect_fail clk_to_q_past '^hand check: DFFR_\w+ \S+ CLK to Q rise at ss: .* by more than 1% or 1 ps \(ratio 1\.01[0-9]*\)$'
expect_fail gate_past '^hand check: (INV_S1|NAND2_S1) \S+ [AB] to Y (rise|fall) at ss: .* by more than 1% or 1 ps \(ratio 1\.01[0-9]*\)$'
expect_fail nand_past '^hand check: NAND2_S1 \S+ [AB] to Y (rise|fall) at ss: .* by more than 1% or 1 ps \(ratio 1\.01[0-9]*\)$'
expect_fail load_past '^hand check: load at \S+/Q \(net \S+\): .* by more than 0\.0005 pF, the report.s rounding'
expect_fail timing_missing '^hand check: no timing report .*/timing\.txt$'
expect_fail section_missing "^hand check: .*/timing\.txt has no section '## setup at ss'"
expect_fail path_garbled "^hand check: unparsed line in .*/timing\.txt '## setup at ss': .*x.*/Q \(DFFR_\w+\)"
expect_fail liberty_missing '^hand check: no Liberty .*/missing\.lib$'
expect_fail liberty_garbled "^hand check: values of cell_(rise|fall) of DFFR_\w+ CLK to Q .* is not a number: '[0-9.]+ 1\.7'"
expect_fail arc_missing '^hand check: 0 arcs of DFFR_\w+ CLK to Q in '
expect_fail table_missing '^hand check: 0 cell_(rise|fall) tables in the arc (INV_S1|NAND2_S1) [AB] to Y in '
expect_fail spef_missing '^hand check: no SPEF .*/6_final\.spef$'
expect_fail spef_garbled '^hand check: unparsed line [0-9]+ in .*/6_final\.spef'
expect_fail sdc_missing '^hand check: no SDC .*/missing\.sdc$'

# Clock net at tt
expect_fail clock_arrival_doubled '^hand check: clock arrival at \S+/CLK: .*\(ratio (1\.9|2\.0)[0-9]*\)$'
expect_fail clock_arrival_past "^hand check: clock arrival at \S+/CLK: .* by more than 10% and the report's 0\.5 ps rounding \(ratio 1\.1[0-9]*\)$"
expect_fail clock_rc_hundredth '^hand check: clock arrival at \S+/CLK: report 0\.0[0-9]+ ns and hand 0\.000[0-9]+ ns differ'
expect_fail clock_line_missing "^hand check: .*/timing\.txt has 0 'clock arrival tt: ' lines"
expect_fail clock_line_garbled "^hand check: unparsed line in .*/timing\.txt: 'clock arrival tt: "
expect_fail clock_load_past '^hand check: load at clk \(net clk\): .* by more than 0\.0005 pF, the report.s rounding'
expect_fail dnet_total_past '^hand check: wire cap of clk in the SPEF against its \*D_NET total: .* by more than 1e-06 pF'

if ((failures > 0)); then
  echo "hand cases: $failures of $count cases went wrong"
  exit 1
fi
echo "hand cases: all $count cases behave"
