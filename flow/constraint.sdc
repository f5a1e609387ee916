# Fujrel test-mode logic constraints
current_design fujrel_test

set clk_period 100.0
set tester_budget [expr {0.2 * $clk_period}]
set output_bound 20.0

# Test clock
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]
set_clock_transition 0.2 [get_clocks tck]

# Tester data
set_input_delay -clock tck -max $tester_budget [get_ports tdi]
set_input_delay -clock tck -min 0.0 [get_ports tdi]

# TEST_EN and TRIM drive switches in the monitor, which has no clock to sample them by,
# so every path to them is bounded rather than timed against TCK.
set_max_delay $output_bound -to [get_ports {test_en trim[*]}]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {tck tdi rst_n trim_fuse[*]}]
set_load 0.01 [all_outputs]

# rst_n is the monitor's NRST, which is released tens of microseconds after the rail is good
# and is asynchronous to TCK. Bound its path to the registers' reset pins and drop the hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The fuses are static once the rail is up, so their path to TRIM keeps the output bound
# and no hold check.
set_max_delay $output_bound -from [get_ports {trim_fuse[*]}] -to [get_ports {trim[*]}]

# Derate both corners by 5 %
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
