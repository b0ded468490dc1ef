#!/bin/sh
# Stands in for ngspice in a characteriser test: for each wrdata of the deck named last on the
# command line, it writes a waveform whose second row is garbled, and exits 0.
deck=$(eval echo "\${$#}")
for file in $(sed -n 's/^ *wrdata \([^ ]*\).*/\1/p' "$deck"); do
  printf ' time v(a)\n 0 0\n 1e-9 3.3x\n' > "$file"
done
