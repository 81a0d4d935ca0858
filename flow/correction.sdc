current_design correction

# CLOCK
set period 40.0
create_clock -name clk -period $period [get_ports clk]

# The duty cycle may be 45 to 55 %, so a path between opposite edges can have 2 ns less
# than half a period; those edge pairs carry 2 ns of uncertainty for setup and hold.
set duty_error [expr {0.05 * $period}]
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] $duty_error
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] $duty_error

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports rst]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {b* f*}]
set_load 0.020 [get_ports d*]

# STAGE INPUTS
# stages 1, 3, 5 and the flash change after the rising edge and are taken on the falling one;
# stages 2, 4 and 6 the other way round
# The registers change 2.5 ns after the logic clock at tt, through the phase and deadline
# chain, which is 2.3 times longer at slow, so 8 ns bounds them at every corner.
set after_rise [get_ports {b1p b1n b3p b3n b5p b5n f1 f2 f3}]
set_input_delay -clock clk -max 8.0 $after_rise
set_input_delay -clock clk -min 0.3 $after_rise
set after_fall [get_ports {b2p b2n b4p b4n b6p b6n}]
set_input_delay -clock clk -clock_fall -max 8.0 $after_fall
set_input_delay -clock clk -clock_fall -min 0.3 $after_fall

# OUTPUT CODE
# the host takes D on the next rising edge and keeps half a period for its wiring and setup
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports d*]
set_output_delay -clock clk -min 0.0 [get_ports d*]

# RESET
# rst is power-down. It is released while the logic clock is stopped, and the release
# synchroniser and the clock gate hold back the first edge by two clocks, so rst needs no
# recovery or removal check against an edge, only to reach every register within half a
# period.
set_input_delay -clock clk 0.0 [get_ports rst]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
