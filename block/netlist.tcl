# Routed netlist from the final database
#
# Written from the database read back, because in the session that ran pdngen OpenSTA still
# takes VDD and VSS for signal ports and writes them into the netlist.
read_db $::env(BLOCK_OUT)/6_final.odb
write_verilog $::env(BLOCK_OUT)/6_final.v
