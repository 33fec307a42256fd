current_design lockin_counter

# CLOCK
create_clock -name clk -period 500000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {up down ref rst_n}]
set_load 0.01 [all_outputs]

# COMPARATOR INPUTS AND RESET
# The window comparator evaluates while p2 is low, and p2 follows clk high in the
# phase generator, so the comparators latch on the falling edge of clk. up and down
# settle within about 200 ns of it. ref is changed on the same edge by the channel's
# source and is retimed by the synchroniser. rst_n is released on a falling edge as
# well, so it is timed like the decisions, which checks its recovery and removal.
set_input_delay -clock clk -clock_fall -max 200 [get_ports {up down ref rst_n}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {up down ref rst_n}]

# OUTPUTS
set_output_delay -clock clk -max 100 [get_ports {count[*] valid chop}]
set_output_delay -clock clk -min 0 [get_ports {count[*] valid chop}]
