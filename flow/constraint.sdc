# Spike counter constraints

current_design spike_counter

# Clocks
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]

# The toggle flop is clocked by the spike line itself. Spikes are at least
# three clk periods apart, so the spike clock is given that period.
create_clock -name spike -period [expr {3 * $clk_period}] [get_ports spike]

# Tester lines, driven and sampled on the bench clock
set tester_inputs [get_ports {rst_n shift}]
set input_delay 100.0
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk spike rst_n win shift}]
set_input_delay -max $input_delay -clock clk $tester_inputs
set_input_delay -min 5.0 -clock clk $tester_inputs
set_output_delay -max 100.0 -clock clk [get_ports sdo]
set_output_delay -min 0.0 -clock clk [get_ports sdo]
set_load 0.01 [get_ports sdo]

# The window line is asynchronous to clk and passes a two-flop synchroniser.
# Time it from the clock edge with a bound of a tenth of the period instead of
# a setup check, and drop its hold check, which has no meaning here.
set_input_delay 0.0 -clock clk [get_ports win]
set_max_delay 50.0 -ignore_clock_latency -from [get_ports win]
set_false_path -hold -from [get_ports win]

# The toggle crosses from the spike domain into a two-flop synchroniser on clk.
# Bound the crossing to a tenth of the clk period so that the synchroniser keeps
# nearly a full period to settle, and drop the meaningless hold check.
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks spike] -to [get_clocks clk]
set_false_path -hold -from [get_clocks spike] -to [get_clocks clk]

# Reset release at the toggle flop is checked against the asynchronous spike
# line. Keep only a bound on its wire, because a spike that meets the release
# can only fall before or after it, and the count is cleared when the window
# opens. The bound counts from the clk edge, so it holds the input delay too.
set_max_delay [expr {$input_delay + 50.0}] -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks spike]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks spike]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
