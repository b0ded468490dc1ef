#!/usr/bin/env bash
# Cases of the synthesis check
set -uo pipefail
netlist=${1:?usage: $0 NETLIST OUT_FOLDER}
out=${2:?usage: $0 NETLIST OUT_FOLDER}
here=$(cd "$(dirname "$0")" && pwd)
check=$here/synth_check.py
cases=$(cd "$here/../tests/cases/block/synth" && pwd)
rm -rf "$out" && mkdir -p "$out"
failures=0
count=0

# expect NAME LINE COMMAND...: the command must fail and print LINE on standard error
expect() {
  local name=$1 line=$2
  shift 2
  count=$((count + 1))
  "$@" >"$out/$name.out" 2>"$out/$name.err"
  local status=$?
  if ((status == 0)); then
    echo "synth-check case $name: passed, and it must fail"
    failures=$((failures + 1))
  elif ! grep -qxF -- "$line" "$out/$name.err"; then
    echo "synth-check case $name: failed without '$line':"
    cat "$out/$name.err"
    failures=$((failures + 1))
  else
    echo "synth-check case $name: fails with $(head -n 1 "$out/$name.err")"
  fi
}

# Check the hand-written netlists
expect no_dffr_n1 "synth check: $cases/no_dffr_n1.v: no instance of DFFR_N1" "$check" "$cases/no_dffr_n1.v"
expect foreign_cell "synth check: $cases/foreign_cell.v: foreign cell AND2_X1 in instance gate" \
  "$check" "$cases/foreign_cell.v"
expect yosys_gate "synth check: $cases/yosys_gate.v: foreign cell \$and in instance \$and\$$cases/yosys_gate.v:11\$1" \
  "$check" "$cases/yosys_gate.v"
expect yosys_flop "synth check: $cases/yosys_flop.v: foreign cell \$_DFF_PN0_ in instance flop_left" \
  "$check" "$cases/yosys_flop.v"
expect constant_pin "synth check: $cases/constant_pin.v: constant 1 on pin D of DFFR_N1 start" \
  "$check" "$cases/constant_pin.v"
expect constant_port "synth check: $cases/constant_port.v: constant 0 on port z" "$check" "$cases/constant_port.v"
expect open_pin "synth check: $cases/open_pin.v: pin RN of DFFR_N1 start is open" "$check" "$cases/open_pin.v"
expect no_module "synth check: no module in $cases/no_module.v" "$check" "$cases/no_module.v"
expect garbled "synth check: yosys cannot read $cases/garbled.v: $cases/garbled.v:1: ERROR: syntax error, unexpected end of file" \
  "$check" "$cases/garbled.v"
expect missing "synth check: no netlist $out/absent.v" "$check" "$out/absent.v"

# Check without Yosys
mkdir -p "$out/no_yosys/bin"
# Link the interpreter itself, since python3 on PATH may be a shell shim.
ln -s "$(python3 -c 'import sys; print(sys.executable)')" "$out/no_yosys/bin/python3"
expect no_yosys "synth check: yosys is not on PATH" env PATH="$out/no_yosys/bin" "$check" "$cases/no_dffr_n1.v"

# Check the synthesised netlist
if "$check" "$netlist" >"$out/netlist.out" 2>&1; then
  echo "synth-check netlist $netlist: passes"
else
  echo "synth-check netlist $netlist: fails, and it must pass:"
  cat "$out/netlist.out"
  failures=$((failures + 1))
fi

if ((failures > 0)); then
  echo "synth-check cases: $failures failed"
  exit 1
fi
echo "synth-check cases: all $count fail as they must, and the netlist passes"
