# Timing constraints of the configuration register
current_design isaro_ctrl

# clocks
# lo_clk is the receiver's lo_mon, a state of the LO divider at 800 MHz, not a 25% phase. Its
# high time is the shortest of the lo bench (569 ps at slow), and its edges are the slowest.
create_clock -name lo_clk -period 1.25 -waveform {0 0.56} [get_ports lo_clk]
create_clock -name sclk -period 20 [get_ports sclk]

# sclk and lo_clk share no data path, and come from unrelated sources.
set_clock_groups -asynchronous -group [get_clocks sclk] -group [get_clocks lo_clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
# lo_clk arrives with the monitor buffer's own edges.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n sclk sdi cs_n}]
set_input_transition 0.11 [get_ports lo_clk]
set_load 0.01 [all_outputs]

# serial port, launched on the falling sclk edge by the host
set_input_delay -clock sclk -clock_fall -max 4 [get_ports {sdi cs_n}]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports {sdi cs_n}]

# rst_n is not timed. It is released with cs_n high, when no sclk flop changes state, and the
# only lo_clk flop that can is the first stage of the LO detect, which at worst adds a cycle.
set_false_path -from [get_ports rst_n]

# The outputs are static pins into the analog core. They change once a frame or at LO start and
# set bias and switch states that settle over many nanoseconds, so they get no output delay.
set_false_path -to [all_outputs]
