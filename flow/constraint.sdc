current_design lumba_seq

create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]

# asynchronous inputs
# pd and rst_n reach only the clear, whose release the pd synchroniser retimes,
# so they keep a bound on their delay and no hold check
set_input_delay 0 -clock clk [get_ports {pd rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# lp is sampled by the speed flop once a wake and may change at any time.
# A change at that edge picks either speed, and full reaches nothing before
# release, N1 cycles later, so it keeps a bound on its delay and no hold check.
set_input_delay 0 -clock clk [get_ports lp]
set_max_delay 5 -ignore_clock_latency -from [get_ports lp]
set_false_path -hold -from [get_ports lp]

# outputs
# the hold block samples no clock, so the outputs only have to settle within a period
set_output_delay 0 -clock clk [all_outputs]
