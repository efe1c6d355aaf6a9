# Culvo logic, timed at its own pins at the slow and fast corners

set word_period 8.0
set byte_period 4.0

# clocks at the pins
# clk_word is ck250_tx divided by two outside the logic and rises with it, so the two are one
# synchronous family. ck250_rx comes from the read strobe and has no fixed phase to either.
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name ck250_tx -period $byte_period [get_ports ck250_tx]
create_clock -name ck250_rx -period $byte_period [get_ports ck250_rx]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads (estimates)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# write word to culvo_ser
# The serialiser captures d0 to d7 on the rising ck250_tx edge after the one that launched them.
# Its timing bench at the five corners took every bit without error with the word changing from
# 0.4 to 1.9 ns after the launching edge at its own ck250_tx pin (capture setup at least 1924 ps at
# ss_hot, hold at least 505 ps at ff_cold), so that window is the budget here.
set ser_inputs [get_ports {ser_d[*]}]
set_output_delay -clock ck250_tx -max [expr {$byte_period - 1.9}] $ser_inputs
set_output_delay -clock ck250_tx -min -0.4 $ser_inputs

# read word from culvo_des
# q0 to q7 change after the rising ck250_rx edge and are captured here on the falling one. The
# deserialiser's timing bench gives 114.28 and 126.21 ps as the latest q at ss_hot and ss_cold,
# and 39.832 and 47.36 ps as the earliest at ff_cold and ff_hot, from ck250_rx rising at the
# logic's pin. Both ends are rounded outward.
set des_outputs [get_ports {des_q[*]}]
set_input_delay -clock ck250_rx -max 0.127 $des_outputs
set_input_delay -clock ck250_rx -min 0.039 $des_outputs

# core side, 20 % of the word clock each way
set core_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write tx_word[*]}]
set core_outputs [get_ports {reg_rdata[*] rx_word[*] rx_valid des_rst_n vref_code[*] dly_coarse[*]
  dly_fine[*] dly_swap strobe_en trim[*] strobe_trim[*] cal cal_stb slew[*] oe mem_pattern[*]
  train_done train_fail fail_code[*] vref_out_of_range}]
set_input_delay -clock clk_word -max [expr {0.2 * $word_period}] $core_inputs
set_input_delay -clock clk_word -min 0 $core_inputs
set_output_delay -clock clk_word -max [expr {0.2 * $word_period}] $core_outputs
set_output_delay -clock clk_word -min 0 $core_outputs

# asynchronous inputs
# rst_n is released through the reset synchroniser, and stb_level (lane 0's slice pin, static
# during strobe calibration) enters through a two-flop synchroniser. Both get a bound of one word
# clock and no hold or removal check.
set async_inputs [get_ports {rst_n stb_level}]
set_max_delay $word_period -from $async_inputs
set_false_path -hold -from $async_inputs

# read clock crossings
# The FIFO's Gray pointer and its slots cross into clk_word. A slot is written two words before
# the reader selects it, so paths from ck250_rx into clk_word get one word clock. des_rst_n resets
# the capture flops and is released while the strobe is gated, so one ck250_rx period is ample.
# Both bounds leave out the clock trees, and neither direction has a hold check.
set_max_delay $word_period -ignore_clock_latency -from [get_clocks ck250_rx] -to [get_clocks clk_word]
set_max_delay $byte_period -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks ck250_rx]
set_false_path -hold -from [get_clocks ck250_rx] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks ck250_rx]
