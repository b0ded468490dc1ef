#!/usr/bin/env bash
# Signature tests of the BIST block
set -uo pipefail
if (($# != 2)); then
  echo "signature: usage: $0 NETLIST OUT_FOLDER" >&2
  exit 1
fi
netlist=$1
out=$2
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
cycles=100
for tool in iverilog vvp python3 patch; do
  command -v "$tool" >/dev/null || { echo "signature: $tool is not on PATH" >&2; exit 1; }
done
[[ -s $netlist ]] || { echo "signature: no netlist $netlist" >&2; exit 1; }
rm -rf "$out" && mkdir -p "$out"
failures=0

fail() {
  echo "signature: $*"
  failures=$((failures + 1))
}

# model FAULT: run the model and set reset_state and signature from its lines
model() {
  local fault=$1 key value seen='' options=()
  local text=$out/model_$fault.txt
  reset_state='' signature=''
  [[ $fault == none ]] || options=(--fault "$fault")
  if ! "$here/bist_model.py" --cycles "$cycles" "${options[@]}" >"$text" 2>&1; then
    fail "model $fault: bist_model.py fails: $(head -n 1 "$text")"
    return 1
  fi
  while read -r key value; do
    case $key:$value in
      cycles:"$cycles" | fault:"$fault") ;;
      reset_state:[0-9a-f][0-9a-f][0-9a-f]) reset_state=$value ;;
      signature:[0-9a-f][0-9a-f][0-9a-f]) signature=$value ;;
      *) fail "model $fault: line '$key $value' is not understood"; return 1 ;;
    esac
    seen+=" $key"
  done <"$text"
  if [[ $seen != " cycles fault reset_state signature" ]]; then
    fail "model $fault: lines$seen in $text, not cycles, fault, reset_state and signature"
    return 1
  fi
  echo "signature: model, fault $fault: reset state $reset_state, signature $signature after $cycles clocks"
}

# simulate NAME SIGNATURE SOURCE...: run the testbench; 0 when it passes, 1 when it ran and failed, 2 when it could not run
simulate() {
  local name=$1 want=$2
  shift 2
  mkdir -p "$out/$name"
  if ! iverilog -g2005 -o "$out/$name/sim.vvp" "$here/bist_tb.v" "$@" >"$out/$name/iverilog.log" 2>&1; then
    echo "signature: $name: iverilog fails: $(head -n 1 "$out/$name/iverilog.log")"
    return 2
  fi
  vvp -n "$out/$name/sim.vvp" +cycles="$cycles" +signature="$want" +reset_state="$clean_reset" \
    >"$out/$name/sim.log" 2>&1
  local status=$?
  sed "s/^/signature: $name: /" "$out/$name/sim.log" | grep -v ': \$finish called\|: FATAL\|:  *Time:'
  if ((status == 0)) && grep -q '^PASS all checks$' "$out/$name/sim.log" && ! grep -q '^FAIL' "$out/$name/sim.log"; then
    return 0
  fi
  grep -q '^FAIL' "$out/$name/sim.log" && return 1
  return 2
}

# expect_pass NAME SIGNATURE SOURCE...
expect_pass() {
  local name=$1
  if simulate "$@"; then
    echo "signature: $name passes"
  else
    fail "$name fails, and it must pass (see $out/$name)"
  fi
}

# expect_fail NAME LINE SIGNATURE SOURCE...: the run must fail, and its first FAIL line must be LINE
expect_fail() {
  local name=$1 line=$2
  shift 2
  simulate "$name" "$@"
  local status=$?
  if ((status == 0)); then
    fail "$name passes, and it must fail"
  elif ((status == 2)); then
    fail "$name could not run (see $out/$name)"
  elif [[ $(grep -m 1 '^FAIL' "$out/$name/sim.log") != "$line" ]]; then
    fail "$name fails, but not first with '$line' (see $out/$name/sim.log)"
  else
    echo "signature: $name fails as it must"
  fi
}

# expect_refusal NAME LINE COMMAND...: a bad input must fail and print LINE
expect_refusal() {
  local name=$1 line=$2
  shift 2
  "$@" >"$out/$name.out" 2>&1
  local status=$?
  if ((status == 0)); then
    fail "case $name passes, and it must fail"
  elif ! grep -qF -- "$line" "$out/$name.out"; then
    fail "case $name fails without '$line': $(head -n 1 "$out/$name.out")"
  else
    echo "signature: case $name fails with $(grep -m 1 -F -- "$line" "$out/$name.out")"
  fi
}

# Run the model
model none || exit 1
clean_reset=$reset_state clean=$signature
model nand_input_moved || exit 1
faulted=$signature
[[ $reset_state == "$clean_reset" ]] || fail "model: the fault moves the reset state to $reset_state"
[[ $faulted != "$clean" ]] || fail "model: the fault leaves the signature at $clean"

# Simulate the RTL and the netlist
expect_pass rtl "$clean" "$here/bist.v" "$root/cells/DFFR_N1.v"
expect_pass gate "$clean" "$netlist" "$root"/cells/*.v

# Plant the moved NAND input
mkdir -p "$out/fault"
if "$root/tests/faults/nand_input_moved.py" "$netlist" --out "$out/fault/synth.v" >"$out/fault/plant.log" 2>&1; then
  sed 's/^/signature: /' "$out/fault/plant.log"
  expect_fail gate_fault_clean "FAIL signature $faulted after $cycles clocks, model $clean" \
    "$clean" "$out/fault/synth.v" "$root"/cells/*.v
  (($(grep -c '^FAIL' "$out/gate_fault_clean/sim.log") == 1)) || fail "gate_fault_clean fails on more than the signature"
  expect_pass gate_fault_model "$faulted" "$out/fault/synth.v" "$root"/cells/*.v
else
  fail "the fault cannot be planted: $(head -n 1 "$out/fault/plant.log")"
fi

# Reset the pattern generator to zero
mkdir -p "$out/zero_reset/block"
cp "$here/bist.v" "$out/zero_reset/block/"
if (cd "$out/zero_reset" && patch -s -p1 <"$root/tests/faults/lfsr_zero_reset.patch") >"$out/zero_reset/patch.log" 2>&1; then
  expect_fail rtl_zero_reset "FAIL lfsr reset state 000 is all zero" \
    "$clean" "$out/zero_reset/block/bist.v" "$root/cells/DFFR_N1.v"
else
  fail "lfsr_zero_reset.patch does not apply: $(head -n 1 "$out/zero_reset/patch.log")"
fi

# Refuse bad plusargs and an unknown fault
mkdir -p "$out/cases"
expect_refusal no_plusarg "FAIL plusarg +signature= is missing" \
  vvp -n "$out/rtl/sim.vvp" +cycles="$cycles" +reset_state="$clean_reset"
expect_refusal garbled_plusarg "FAIL plusarg +signature= is missing" \
  vvp -n "$out/rtl/sim.vvp" +cycles="$cycles" +signature=1aac +reset_state="$clean_reset"
expect_refusal few_cycles "FAIL plusarg +cycles= is missing" \
  vvp -n "$out/rtl/sim.vvp" +cycles=11 +signature="$clean" +reset_state="$clean_reset"
expect_refusal unknown_fault "invalid choice: 'nokit'" "$here/bist_model.py" --fault nokit

# Refuse netlists without one NAND to move
expect_refusal missing_netlist "nand input moved: no netlist $out/cases/absent.v" \
  "$root/tests/faults/nand_input_moved.py" "$out/cases/absent.v" --out "$out/cases/absent_fault.v"
expect_refusal no_nand "nand input moved: 0 NAND2_S1 instances with inputs lfsr[5] and lfsr[7]" \
  "$root/tests/faults/nand_input_moved.py" "$out/fault/synth.v" --out "$out/cases/no_nand_fault.v"

# Copy the NAND under a second name
awk '
  /^  NAND2_S1 [^ ]+ \($/ { block = $0 "\n"; inside = 1; next }
  inside {
    block = block $0 "\n"
    if ($0 != "  );") next
    inside = 0
    printf "%s", block
    if (block ~ /\.[AB]\(lfsr\[5\]\)/ && block ~ /\.[AB]\(lfsr\[7\]\)/) {
      sub(/NAND2_S1 [^ ]+ \(/, "NAND2_S1 twin (", block)
      printf "%s", block
    }
    next
  }
  { print }' "$netlist" >"$out/cases/two_nands.v"
expect_refusal two_nands "nand input moved: 2 NAND2_S1 instances with inputs lfsr[5] and lfsr[7]" \
  "$root/tests/faults/nand_input_moved.py" "$out/cases/two_nands.v" --out "$out/cases/two_nands_fault.v"

# Cut a netlist inside an instance
{ head -n 20 "$netlist"; echo "  NAND2_S1 _garbled_ ("; echo "    .A(lfsr[7]"; } >"$out/cases/garbled.v"
expect_refusal garbled_netlist "nand input moved: line 22 is not a pin" \
  "$root/tests/faults/nand_input_moved.py" "$out/cases/garbled.v" --out "$out/cases/garbled_fault.v"
simulate gate_garbled "$clean" "$out/cases/garbled.v" "$root"/cells/*.v
if (($? == 2)); then
  echo "signature: case gate_garbled cannot run, as it must"
else
  fail "case gate_garbled runs on a garbled netlist"
fi

if ((failures > 0)); then
  echo "signature: $failures failed"
  exit 1
fi
echo "signature: clean $clean, faulted $faulted, reset state $clean_reset; all steps pass"
