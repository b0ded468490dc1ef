#!/bin/sh
# Stands in for an interactive ngspice in a critical-charge test: it answers each echoed marker,
# but prints every figure of a strike with a garbled number.
while read -r line; do
  case "$line" in
    "echo ELSTAK-END "*) echo "${line#echo }" ;;
    print*) echo "elstak_q_end = 3.3x"; echo "elstak_extreme = 0.0x" ;;
    meas*) echo "elstak_injected = 2e-14x from= 0 to= 5.5e-09" ;;
    quit) exit 0 ;;
  esac
done
