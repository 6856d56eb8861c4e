current_design gincolt_ctrl

set period 10.0
set io_delay 2.0

create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty 0.1 [get_clocks clk_ref]

set_input_delay $io_delay -clock clk_ref [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk_ref [all_outputs]

# early and wide settle within 1.5 ns of the rising edge and are taken on the falling one
set_input_delay 1.5 -clock clk_ref [get_ports {early wide}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
