#!/usr/bin/env bash
# Cases of the block timing check
set -uo pipefail
out=${1:?usage: $0 OUT_FOLDER}
here=$(cd "$(dirname "$0")" && pwd)
cases=$(cd "$here/../tests/cases/block/timing" && pwd)
test=$here/timing.sh
rm -rf "$out" && mkdir -p "$out"
out=$(cd "$out" && pwd)
failures=0
count=0
export TIMING_TOP=pair TIMING_SDC=$cases/pair.sdc
unset TIMING_LIB_TT TIMING_LIB_SS

# expect_fail NAME LINE COMMAND...: the command must fail, and its first line on standard error
# must match the extended regular expression LINE
expect_fail() {
  local name=$1 line=$2
  shift 2
  count=$((count + 1))
  "$@" >"$out/$name.out" 2>"$out/$name.err"
  local status=$?
  local first
  first=$(head -n 1 "$out/$name.err")
  if ((status == 0)); then
    echo "timing case $name: passed, and it must fail"
    failures=$((failures + 1))
  elif ! grep -qE -- "$line" <<<"$first"; then
    echo "timing case $name: failed without '$line':"
    cat "$out/$name.err"
    failures=$((failures + 1))
  else
    echo "timing case $name: fails with $first"
  fi
}

# expect_pass NAME COMMAND...
expect_pass() {
  local name=$1
  shift
  count=$((count + 1))
  if "$@" >"$out/$name.out" 2>"$out/$name.err"; then
    echo "timing case $name: passes with $(tail -n 1 "$out/$name.out")"
  else
    echo "timing case $name: failed, and it must pass:"
    cat "$out/$name.err"
    failures=$((failures + 1))
  fi
}

# worst CHECK: the worst slack of the clean case over both corners, in ns
worst() {
  awk -v check="$1" '$1 == "worst" && $2 == check && $3 == "slack" {
      if ($5 !~ /^-?[0-9]+\.[0-9]+$/) exit 1
      slack = $5 + 0; found++
      if (found == 1 || slack < least) least = slack
    }
    END { if (found != 2) exit 1; printf "%.3f\n", least }' "$out/clean/timing.txt"
}

# Run the report readers' cases
count=$((count + 1))
if tclsh "$cases/report_cases.tcl" >"$out/report_cases.out" 2>&1; then
  echo "timing case report_cases: $(tail -n 1 "$out/report_cases.out")"
else
  cat "$out/report_cases.out"
  failures=$((failures + 1))
fi

# Pass the clean case
expect_pass clean "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/clean"

# Move the slack to 5 ps either side of zero with a clock uncertainty
margin() {
  local name=$1 check=$2 uncertainty=$3
  cp "$cases/pair.sdc" "$out/$name.sdc"
  echo "set_clock_uncertainty -$check $uncertainty [get_clocks clk]" >>"$out/$name.sdc"
  echo "$out/$name.sdc"
}
if setup=$(worst setup 2>/dev/null) && hold=$(worst hold 2>/dev/null); then
  echo "timing cases: the clean case's worst setup slack is $setup ns and hold slack $hold ns"
  sdc=$(margin setup_met setup "$(awk -v slack="$setup" 'BEGIN { printf "%.3f", slack - 0.005 }')")
  TIMING_SDC=$sdc expect_pass setup_met "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/setup_met"
  sdc=$(margin setup_violated setup "$(awk -v slack="$setup" 'BEGIN { printf "%.3f", slack + 0.005 }')")
  TIMING_SDC=$sdc expect_fail setup_violated '^timing: setup slack at (tt|ss) is -0\.00[4-6] ns at ' \
    "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/setup_violated"
  sdc=$(margin hold_met hold "$(awk -v slack="$hold" 'BEGIN { printf "%.3f", slack - 0.005 }')")
  TIMING_SDC=$sdc expect_pass hold_met "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/hold_met"
  sdc=$(margin hold_violated hold "$(awk -v slack="$hold" 'BEGIN { printf "%.3f", slack + 0.005 }')")
  TIMING_SDC=$sdc expect_fail hold_violated '^timing: hold slack at (tt|ss) is -0\.00[4-6] ns at ' \
    "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/hold_violated"
else
  for name in setup_met setup_violated hold_met hold_violated; do
    echo "timing case $name: not run, as $out/clean/timing.txt gives no worst setup and hold slack"
  done
  count=$((count + 4))
  failures=$((failures + 4))
fi

# Delay the second flip-flop's clock past the reset's removal margin
# With an ideal clock this case passes, so it fails only while the clock is propagated.
expect_fail skew '^timing: hold slack at tt is -[0-9.]+ ns at second/RN \(removal\)' \
  "$test" "$cases/pair_skew.v" "$cases/pair_skew.spef.txt" "$out/skew"

# Leave one loaded net, then one load, out of the SPEF
sed '/^\*D_NET first_q /,/^\*END/d' "$cases/pair.spef.txt" >"$out/unannotated.spef"
expect_fail unannotated '^timing: 1 driver with a load has no parasitics at tt: first/Q( \(|$)' \
  "$test" "$cases/pair.v" "$out/unannotated.spef" "$out/unannotated"
sed -e '/^\*I invert:A /d' -e '/ invert:A /d' "$cases/pair.spef.txt" >"$out/partial.spef"
expect_fail partial '^timing: 1 driver has loads without parasitics at tt: second/Q( \(|$)' \
  "$test" "$cases/pair.v" "$out/partial.spef" "$out/partial"
expect_fail no_spef '^timing: 6 drivers with a load have no parasitics at tt: ' \
  "$test" "$cases/pair.v" none "$out/no_spef"

# Time flip-flops without arcs
sed 's/^library (flops_without_arcs)/library (flops_without_arcs_ss)/' \
  "$cases/flops_without_arcs.lib" >"$out/flops_without_arcs_ss.lib"
TIMING_LIB_TT=$cases/flops_without_arcs.lib TIMING_LIB_SS=$out/flops_without_arcs_ss.lib \
  expect_fail infinite '^timing: setup slack at tt is infinite: no endpoint has a timed path' \
  "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/infinite"

# Leave the output without an output delay
grep -v '^set_output_delay' "$cases/pair.sdc" >"$out/unconstrained.sdc"
TIMING_SDC=$out/unconstrained.sdc expect_fail unconstrained \
  '^timing: check_setup found 1 output port missing set_output_delay \(q\); 1 unconstrained endpoint \(q\)$' \
  "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/unconstrained"

# Leave the clock out of the SDC, then put it on a port that the netlist lacks
grep '^set_load' "$cases/pair.sdc" >"$out/no_clock.sdc"
TIMING_SDC=$out/no_clock.sdc expect_fail no_clock "^timing: $out/no_clock.sdc defines no clock\$" \
  "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/no_clock"
sed 's/\[get_ports clk\]/[get_ports nokit_clk]/' "$cases/pair.sdc" >"$out/foreign_port.sdc"
TIMING_SDC=$out/foreign_port.sdc expect_fail foreign_port "^timing: read_sdc warned: .*nokit_clk.* not found" \
  "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/foreign_port"

# Give the netlist a supply port that connects to nothing
sed -e 's/^module pair (clk, rst_n, q);/module pair (clk, rst_n, q, VDD);/' -e 's/^  output q;/&\n  inout VDD;/' \
  "$cases/pair.v" >"$out/supply_port.v"
expect_fail supply_port \
  '^timing: check_setup found 1 input port missing set_input_delay \(VDD\); 1 output port missing set_output_delay \(VDD\); 1 unconstrained endpoint \(VDD\)$' \
  "$test" "$out/supply_port.v" "$cases/pair.spef.txt" "$out/supply_port"

# Give missing and garbled inputs
expect_fail missing_spef "^timing: no SPEF $out/nokit.spef\$" \
  "$test" "$cases/pair.v" "$out/nokit.spef" "$out/missing_spef"
sed '/^\*D_NET first_q /q' "$cases/pair.spef.txt" >"$out/garbled.spef"
expect_fail garbled_spef '^timing: read_spef of tt failed: .*garbled\.spef line [0-9]+, syntax error' \
  "$test" "$cases/pair.v" "$out/garbled.spef" "$out/garbled_spef"
sed 's/^\*I gate:A I /*I gate:Z I /' "$cases/pair.spef.txt" >"$out/foreign_pin.spef"
expect_fail foreign_pin '^timing: read_spef of tt warned: .*pin gate:Z not found' \
  "$test" "$cases/pair.v" "$out/foreign_pin.spef" "$out/foreign_pin"
TIMING_LIB_SS=$out/nokit.lib expect_fail missing_liberty "^timing: no Liberty $out/nokit.lib for ss\$" \
  "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/missing_liberty"
head -n 60 "$here/../lib/elstak_typ_3p30V_25C.lib" >"$out/garbled.lib"
TIMING_LIB_TT=$out/garbled.lib expect_fail garbled_liberty '^timing: read_liberty of tt failed: .*syntax error' \
  "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/garbled_liberty"
expect_fail missing_netlist "^timing: no netlist $out/nokit.v\$" \
  "$test" "$out/nokit.v" "$cases/pair.spef.txt" "$out/missing_netlist"
sed 's/^  INV_S1 invert /  NOKIT_INV invert /' "$cases/pair.v" >"$out/black_box.v"
expect_fail black_box '^timing: link_design pair warned: .*module NOKIT_INV not found' \
  "$test" "$out/black_box.v" "$cases/pair.spef.txt" "$out/black_box"
TIMING_SDC=$out/nokit.sdc expect_fail missing_sdc "^timing: no SDC $out/nokit.sdc\$" \
  "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/missing_sdc"
mkdir -p "$out/no_sta/bin"
for tool in dirname mkdir rm tee grep head cat; do
  ln -s "$(command -v "$tool")" "$out/no_sta/bin/$tool"
done
expect_fail no_sta '^timing: sta is not on PATH$' \
  env PATH="$out/no_sta/bin" "$BASH" "$test" "$cases/pair.v" "$cases/pair.spef.txt" "$out/no_sta"

if ((failures > 0)); then
  echo "timing cases: $failures of $count failed"
  exit 1
fi
echo "timing cases: all $count pass or fail as they must"
