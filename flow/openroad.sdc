# Constraints of the column logic: 10 MHz clock, port budgets, 5% derate
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers as in the column: the always-on clock gate, the reset synchroniser's flop, and a
# small buffer for the comparator's latch and the chip's row_start and test
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports rst_n]

# outputs drive the column's pass devices and level shifters
set_load 0.01 $outputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs

# cells and nets, clock and data paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
