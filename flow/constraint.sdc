current_design sevrow_ctrl

# 20 MHz; every register takes the falling edge
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DOUT settles within the 12 ns access limit after the rising edge. The clock may run at 40% duty,
# so the falling edge can come 5 ns early, and the budget carries those 5 ns.
set_input_delay -clock clk -max 17 [get_ports dout*]
set_input_delay -clock clk -min 1 [get_ports dout*]

# pd changes only while the clock is low
set_input_delay -clock clk -clock_fall -max 20 [get_ports pd]
set_input_delay -clock clk -clock_fall -min 1 [get_ports pd]

# The address latch closes on the rising edge and needs about 2 ns through its input mux. At 60%
# duty the falling edge comes 5 ns late, so the outputs keep 7 ns before the rising edge.
set_output_delay -clock clk -max 7 [all_outputs]
set_output_delay -clock clk -min -1 [all_outputs]

# The start-up reset is asynchronous. Its state equals a relaunch of word 30, so a release
# anywhere in the cycle only shifts calibration by one cycle.
set_false_path -from [get_ports rst_n]
