# One clock for the registers and the macro. The period is at least the macro's min_period on
# CLK at its slowest corner (its Liberty): the flow times the typical corner, and the period
# leaves room for the slow one. The min_period of each committed macro, as its Liberty states it
# (tests/test_case_views_agree.py holds these lines and the period to the Liberty files):
# zalvo_sram_16x16 min_period: ss_2.0V_125C 83.46 ns, tt_3.3V_27C 32.02 ns
# zalvo_sram_64x32 min_period: ss_2.0V_125C 83.36 ns, tt_3.3V_27C 31.95 ns
# zalvo_sram_8x8 min_period: ss_2.0V_125C 83.25 ns, tt_3.3V_27C 31.95 ns
current_design zalvo_orfs_top
set clk_period 90
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
