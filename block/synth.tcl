# Synthesis of the BIST block

proc fail {message} {
  puts stderr "synth: $message"
  exit 1
}

if {![info exists ::env(SYNTH_OUT)] || $::env(SYNTH_OUT) eq ""} {
  fail "SYNTH_OUT is not set"
}
set out $::env(SYNTH_OUT)
set block_dir [file dirname [file normalize [info script]]]
set lib [file normalize $block_dir/../lib/elstak_typ_3p30V_25C.lib]

# Read the cells and the RTL
yosys read_liberty -lib $lib
yosys read_verilog $block_dir/bist.v

# Map the registers
# Keep DFFR_N1 out of the mapping: only the start flag, instantiated by name, uses it.
yosys synth -top bist -flatten
yosys dfflibmap -liberty $lib -dont_use DFFR_N1

# Map the logic to NAND2_S1 and INV_S1
yosys abc -g NAND
yosys opt_clean
yosys techmap -map $block_dir/cells_map.v

# Tie the constants
# The library has no TIELO, so a constant 0 that survives is left for the synthesis check to refuse.
yosys hilomap -hicell TIEHI Y
yosys opt_clean

# Write the netlist
yosys tee -o $out/stat.txt stat
yosys write_verilog -noattr $out/synth.v
