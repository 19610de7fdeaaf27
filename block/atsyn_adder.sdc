current_design atsyn_adder

# The block has no registers yet, so a virtual clock times the paths from the
# input pins to the output pins, with no budget taken outside the block.
set period 6.0
create_clock -name vclk -period $period

set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# pins driven and loaded as in the library's Verilog delays
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]
