# Constraints of the user block: one clock for the samplers and latches; the start-gate loop cut.
create_clock -name clk -period 5.0 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# inputs come from registers of the same clock: 20 % of the period after its edge
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_disable_timing -from B -to Y [get_cells t_u0]
