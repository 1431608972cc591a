# 200 MHz, 5% derate
current_design pipsa_sinc3

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DOUT changes after the falling edge, so the inputs leave half a period and a flip-flop delay.
set_input_delay [expr {0.5 * $period + 0.5}] -clock clk [get_ports {in_bit in_valid}]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports reset]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
