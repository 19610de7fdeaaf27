current_design atsyn_adder_registered

# One clock on the registers at the inputs and outputs. The longest path runs from the
# carry-in register through the 32-bit carry chain to the carry-out register.
set period 6.0
create_clock -name clk -period $period [get_ports clk]

# The ports meet registers of the same clock outside the block, which take a fifth of
# the period on each side, as in the platform's example designs.
set io_delay [expr {$period * 0.2}]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $non_clock_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# pins driven and loaded as in the library's Verilog delays
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]
