# 50 MHz controller clock from the tester
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The pins face the tester and the analog macro: a quarter of the period outside, both ways.
set io_delay [expr {0.25 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# 10 fF: the macro's control-pin filters and the short wire to them
set_load 0.01 [all_outputs]
