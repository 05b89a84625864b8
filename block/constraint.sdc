# serac_slice constraints. The slice has no clock yet; a virtual clock of 10 ns times the paths
# between block pins. The input transition and the output load are the middle of SERAC's
# Liberty grid (0.3294 ns, 64.8 fF), the point of the specify delays in verilog/.
set clk_period 10.0
create_clock -name vclk -period $clk_period
set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.3294 [all_inputs]
set_load 0.0648 [all_outputs]
