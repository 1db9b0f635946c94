# Calibration logic constraints
current_design cal_logic

set clk_period 25.0

# Create the logic clock
create_clock -name clk -period $clk_period [get_ports clk]

# Constrain the comparator input
# The comparator fires on the raw clock edge and settles 1 ns later, while clk is the raw clock
# delayed about 3 ns, so comp is captured by the same edge only 2 ns after it settles.
set_input_delay [expr {$clk_period - 2.0}] -clock clk [get_ports comp]

# Constrain the state and weight inputs
set_input_delay [expr {$clk_period * 0.25}] -clock clk [get_ports {state[*] weight_*}]

# Constrain the reset
set_input_delay [expr {$clk_period * 0.2}] -clock clk [get_ports rst_n]

# Constrain the outputs
# Every output, strobe included, must settle 5 ns before the next edge (the raw edge that strobe
# gates into the comparator comes 3 ns before it).
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
