current_design calibration

set period 15.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -max 2.0 -clock clk [get_ports dout]
set_input_delay -min 0.1 -clock clk [get_ports dout]
set_output_delay -max 2.0 -clock clk [get_ports {trim[*] cal_short done}]
set_output_delay -min 0.0 -clock clk [get_ports {trim[*] cal_short done}]

# rst_n is asynchronous and only reaches the synchroniser, so its release is bounded without a hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
