current_design krespike_sequencer

# CLOCK
set clk_period 625
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

# Every input but clk is asynchronous to clk and enters through a two-flop synchroniser (rst_n at the
# reset pins of the first pair), so their paths keep a bound on the wire and have no hold check.
set asynchronous_inputs [get_ports {rst_n gain_low_req settle_req ztest_en ztest_site[*]}]
set_max_delay -ignore_clock_latency [expr {$clk_period * $clk_io_pct}] -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
