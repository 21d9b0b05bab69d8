set period 10.0
set output_budget 1.0

# no clock tree: the CLK pin's net reaches every register, with the edge of the driver outside
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# inputs change at the falling edge of CLK, as the benches drive them, and no earlier than a
# register of the user's logic on the same clock at the fast corner
set inputs [all_inputs -no_clocks]
set_input_transition 0.15 $inputs
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.25 $inputs

# the core's input buffers and wiring on every output
set_load 0.011 [all_outputs]

# CLK pin to output pin, clock net included, within the budget at the slow corner. The core
# samples no output on CLK, so the outputs have no hold requirement.
set_output_delay -clock clk -max [expr {$period - $output_budget}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# the CLK pin drives the registers without a tree, held to the capacitance the datasheet gives
set_max_capacitance 0.11 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
