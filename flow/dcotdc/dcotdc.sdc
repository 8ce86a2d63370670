# dcotdc timing constraints. The TDC samples on clk; the DCO ring is a combinational loop, cut
# at the start gate's feedback input so that OpenSTA sees the stages as paths from start.
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# hit arrives asynchronously to clk (that is what a TDC measures); its worst case is a launch
# at the clock edge
set_input_delay 0.0 -clock clk [get_ports {hit code[*] sel clr}]
set_output_delay 0.0 -clock clk [get_ports {q[*] tap_q}]
set_disable_timing -from B -to Y [get_cells u_start]
