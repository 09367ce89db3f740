current_design alc_selftest

# CLOCK
create_clock -name clk -period 10000 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set async_inputs [get_ports {rdy pd start msel[*] above_lo above_hi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Every input but clk is asynchronous and lands on the first stage of a
# two-flop synchroniser (rdy and pd on the clear pins of the reset
# synchroniser).
# The input delay only makes them timing start points. The setup side keeps a
# 2 ns wire bound and the hold side is cut, because the synchroniser absorbs
# any sampling time.
set_input_delay 0 -clock clk $async_inputs
set_max_delay 2 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The outputs set analog switches and enables, and only need to settle
# within the cycle.
set_output_delay 0 -clock clk [all_outputs]
