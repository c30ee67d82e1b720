# One clock for the registers and the macro. The macro's minimum period is 64 ns at
# SS 2.0 V 125 C and 25 ns at TT 3.3 V 27 C (its Liberty, min_period on CLK); the flow times the
# typical corner, the period leaves room for the slow one.
current_design zalvo_orfs_top
set clk_period 70
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
