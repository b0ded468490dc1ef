#!/usr/bin/env bash
# Bad-input cases of the pin-access test: each must fail with its own line
#
# Usage: block/pin_access_cases.sh LEF_FOLDER OUT_FOLDER, where LEF_FOLDER holds the drawn
# site.lef and INV_S1.lef.
set -uo pipefail
lef=${1:?usage: $0 LEF_FOLDER OUT_FOLDER}
out=${2:?usage: $0 LEF_FOLDER OUT_FOLDER}
here=$(cd "$(dirname "$0")" && pwd)
test=$here/pin_access.sh
rm -rf "$out" && mkdir -p "$out"
failures=0

# expect NAME LINE COMMAND...: the command must fail and print LINE on standard error
expect() {
  local name=$1 line=$2
  shift 2
  "$@" >"$out/$name.out" 2>"$out/$name.err"
  local status=$?
  if ((status == 0)); then
    echo "pin-access case $name: passed, and it must fail"
    failures=$((failures + 1))
  elif ! grep -qF -- "$line" "$out/$name.err"; then
    echo "pin-access case $name: failed without '$line':"
    cat "$out/$name.err"
    failures=$((failures + 1))
  else
    echo "pin-access case $name: fails with $(head -n 1 "$out/$name.err")"
  fi
}

# a folder with the site and INV_S1, and one more LEF
folder() {
  local dir=$out/$1/lef
  mkdir -p "$dir"
  cp "$lef/site.lef" "$lef/INV_S1.lef" "$dir/"
  echo "$dir"
}

dir=$(folder missing_lef)
expect missing_lef "pin access: no LEF $dir/NAND2_S1.lef for cell NAND2_S1" \
  "$test" "$dir" "$out/missing_lef" INV_S1 NAND2_S1

dir=$(folder absent_cell)
sed 's/INV_S1/NAND2_S1/' "$lef/INV_S1.lef" >"$dir/ABSENT.lef"
expect absent_cell "pin access: $dir/ABSENT.lef holds no macro ABSENT" \
  "$test" "$dir" "$out/absent_cell" INV_S1 ABSENT

dir=$(folder garbled_lef)
head -c 400 "$lef/INV_S1.lef" >"$dir/INV_S1.lef"
echo "MACRO" >>"$dir/INV_S1.lef"
expect garbled_lef "pin access: " "$test" "$dir" "$out/garbled_lef" INV_S1

mkdir -p "$out/no_openroad/bin"
for tool in mkdir grep dirname cat head; do
  ln -s "$(command -v "$tool")" "$out/no_openroad/bin/$tool"
done
expect no_openroad "pin access: openroad is not on PATH" \
  env PATH="$out/no_openroad/bin" "$BASH" "$test" "$lef" "$out/no_openroad" INV_S1

dir=$(folder under_obs)
cp "$here/../tests/cases/pin_access/CASE_UNDER_OBS.lef" "$dir/"
expect under_obs "pin access: 4 pins without an access point" \
  "$test" "$dir" "$out/under_obs" INV_S1 CASE_UNDER_OBS
for orient in R0 MX MY R180; do
  grep -q "^  CASE_UNDER_OBS A $orient" "$out/under_obs/report.txt" 2>/dev/null \
    || { echo "pin-access case under_obs: A in $orient is not named"; failures=$((failures + 1)); }
done

if ((failures > 0)); then
  echo "pin-access cases: $failures failed"
  exit 1
fi
echo "pin-access cases: all 5 fail as they must"
