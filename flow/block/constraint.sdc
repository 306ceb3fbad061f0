# Constraints of the routed test block, SPEC 2.7: 500 MHz clock, input and output delays 20 % of
# the period, timing derates early 0.95 / late 1.05, maximum transition 0.5 ns (units: ns).
current_design shwing_block

set clk_name core_clock
set clk_port_name clk
set clk_period 2.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 0.5 [current_design]
