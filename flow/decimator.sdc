current_design sinc3_decimator

# CLOCK
create_clock -name clk -period 781.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORTS
# bit_in and rst_n come from flip-flops on clk, and data_out and valid go to flip-flops on clk,
# all with their clock at about the mean arrival of this block's registers. The input minimum is
# the kit flip-flop's fastest clock-to-Q, and the output minimum of -0.1 ns stands for a 0.1 ns
# hold time downstream.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {bit_in rst_n}]
set outputs [all_outputs]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.25 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min -0.1 $outputs
