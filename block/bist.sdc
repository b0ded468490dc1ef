# Constraints of bist

# Clock
create_clock -name clk -period 20 [get_ports clk]

# Reset release
set_input_delay -max 4 -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]

# Outputs
set_output_delay -max 4 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Input ramps
# The library has no buffer to stand for the driver outside, and INV_S1 is rated for 0.2 pF,
# less than the clock net carries, so the inputs get a ramp instead of a driving cell.
set_input_transition 0.2 [all_inputs]
