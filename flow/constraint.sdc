current_design tw_seq

# 10 us range, the faster of the two
set clk_period 312.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electricals
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# dec, cmp and range change with no relation to clk and each enter a two-flop
# synchroniser. Only the wire to the first stage is bounded, because the
# synchroniser absorbs the phase, and hold is meaningless for them.
set async_inputs [get_ports {dec cmp range}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# rst_n is asserted and released with no relation to clk and drives the
# registers' asynchronous reset directly. A recovery budget against clk would
# be fiction, so its spread is bounded instead and removal is not timed.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs feed level shifters of up to 100 ns, whose edges the guard cycle
# must hold apart, so the logic gets a fifth of the period to settle
set_output_delay -max [expr 0.8 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
