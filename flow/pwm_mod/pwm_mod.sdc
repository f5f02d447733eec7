current_design pwm_mod

set clk_period 8.0
set io_budget [expr {0.2 * $clk_period}]
set sample_ports [get_ports {sample[*]}]
set output_ports [get_ports {pwm_p pwm_n dir frame hold_n bias_en ready}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PORTS
set_input_delay -max $io_budget -clock clk $sample_ports
set_input_delay -min 0.1 -clock clk $sample_ports
set_output_delay -max $io_budget -clock clk $output_ports
set_output_delay -min 0.0 -clock clk $output_ports

# ASYNCHRONOUS INPUTS
# rst_n only reaches the reset synchroniser, whose release runs on the clock, and en only the first
# register of its own synchroniser. Their paths from the ports keep a one-period bound and no hold
# check, since the ports have no timing to the clock.
set async_ports [get_ports {rst_n en}]
set_max_delay $clk_period -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports
