# Constraints of the pair case

# Clock
create_clock -name clk -period 20 [get_ports clk]

# Reset release
set_input_delay -max 4 -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]

# Output
set_output_delay -max 4 -clock clk [get_ports q]
set_output_delay -min 0 -clock clk [get_ports q]
set_load 0.02 [get_ports q]

# Input ramps
set_input_transition 0.2 [all_inputs]
