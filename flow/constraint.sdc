current_design sar_search

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# BOARD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# The comparator clock rises only after clk falls, and the SR latch holds cmp
# until then. The maximum allows 30 ns after a falling edge at 50 ns for a
# decision near balance, the minimum a clk duty cycle down to 40 %.
set_input_delay -clock clk -max 80.0 [get_ports cmp]
set_input_delay -clock clk -min 40.0 [get_ports cmp]

# CODE, CAL_EN AND DONE
# The replica has to settle before the comparator evaluates at the falling
# edge, so the outputs must reach the pins within 5 ns of the rising edge.
set_output_delay -clock clk -max 95.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n is released through the two-stage synchroniser, so its paths keep a
# 10 ns bound on the wiring and no removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
