source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The channel meets every port with a sg13g2_buf_1, whose input is 2.1 fF.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_max_fanout 8 [current_design]

# PORT DELAYS
# The comparator is clocked by strobe and decides within 50 ns at slow and
# cold. cmp is given 100 ns after the edge that raises strobe, which covers
# the decision and the kit buffers both ways, and it is sampled a whole clock
# later. The latch holds cmp until the next strobe, so it changes no earlier
# than strobe's own path out.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 100 [get_ports cmp]
set_input_delay {*}$outside -min 0.5 [get_ports cmp]

# The DAC settles for five clocks before each strobe, so the outputs get a
# tenth of the period and no hold requirement.
set_output_delay {*}$outside -max 50 [get_ports {strobe t[*] done}]
set_output_delay {*}$outside -min 0 [get_ports {strobe t[*] done}]

# ASYNCHRONOUS INPUTS
# rst_n and cal have no relation to clk. cal enters a synchroniser, and rst_n
# is released while the search is idle, so each keeps only a 20 ns bound on
# its delay to the registers. The input delay just gives them a clock, and
# the bound replaces its setup and recovery checks.
set_input_delay {*}$outside 0 [get_ports {rst_n cal}]
set_max_delay -ignore_clock_latency 20 -from [get_ports {rst_n cal}]
set_false_path -hold -from [get_ports {rst_n cal}]
