# test_ctrl timing

# The decode has no clock, so OpenSTA finds no path from TEST without one. A virtual clock at
# the tester's 100 ns cycle times TEST to every control through input and output delays.
set period 100.0
create_clock -name tester -period $period
set_input_delay [expr {0.2 * $period}] -clock tester [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock tester [all_outputs]

# pin and gate loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
