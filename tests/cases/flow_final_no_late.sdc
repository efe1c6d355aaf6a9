###############################################################################
# Created by write_sdc
###############################################################################
current_design culvo_phy
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_word -period 8.0000 [get_ports {clk_word}]
set_clock_uncertainty -setup 0.1000 clk_word
set_clock_uncertainty -hold 0.0500 clk_word
set_input_delay 0.0390 -clock [get_clocks {ck250_rx}] -min -add_delay [get_ports {des_q[0]}]
set_input_delay 0.1270 -clock [get_clocks {ck250_rx}] -max -add_delay [get_ports {des_q[0]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {vref_out_of_range}]
set_timing_derate -early 0.9500
###############################################################################
# Design Rules
###############################################################################
