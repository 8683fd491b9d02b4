# Sequencer at 1.6 MHz
current_design stivra_seq

set clk_period 625.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# en comes from the macro's pin and the outputs go to the generator's switches on
# the same die, so a fifth of the period is left outside at each end.
set io_budget [expr {0.2 * $clk_period}]
set_input_delay $io_budget -clock clk [get_ports en]
# fault is the output guard's comparator, asynchronous to clk like en and synchronised the same way
set_input_delay $io_budget -clock clk [get_ports fault]
set_output_delay $io_budget -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# clk_lost is the clock monitor's and the power-on reset's output and is
# asynchronous to clk. On its release en_sync[1] is still 0, so every register
# but en_sync[0] loads its reset value again, and en_sync[0] only samples the
# asynchronous en one clock early or late. The release may therefore fall anywhere
# in the clock, and we keep only a bound on how fast the assertion spreads.
set_input_delay 0.0 -clock clk [get_ports clk_lost]
set_max_delay [expr {0.05 * $clk_period}] -ignore_clock_latency -from [get_ports clk_lost]
set_false_path -hold -from [get_ports clk_lost]
