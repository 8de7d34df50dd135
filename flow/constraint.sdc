# jalousie_seq at 32 MHz

source /opt/signoff/sdc.tcl

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
# The outputs go to the gate driver's first inverters, about 3 fF of gate
# each, so 10 fF leaves room for the wire to them.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
set outside [at_mean_arrival clk]
set synchronous [get_ports {gap_in[*] gap_load}]
set asynchronous [get_ports {mode rst_n}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $synchronous
set_input_delay {*}$outside -min 0 $synchronous
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# mode enters the two-flop synchroniser and rst_n is released through
# reset_pipe, so both may change at any time. Their delay is bounded and
# their hold (removal) checks are dropped.
set_input_delay {*}$outside 0 $asynchronous
set_max_delay -ignore_clock_latency 5 -from $asynchronous
set_false_path -hold -from $asynchronous

set_timing_derate -early 0.95
set_timing_derate -late 1.05
