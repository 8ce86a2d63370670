# DCO control counter: one clock. 4 ns (250 MHz) leaves the tt library margin on the
# 8-bit carry path (NAND2/INV/MUX2 only); inputs and outputs get 20 % of the period each.
current_design counter

set clk_name core_clock
set clk_port_name clk
set clk_period 4.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
