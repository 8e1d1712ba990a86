current_design sinc3

set clk_period 1907.35
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# din changes at the modulator's strobe on the falling edge and settles within
# the comparator's 500 ns. The hold side takes no credit for the strobe.
set_input_delay -max [expr {0.8 * $clk_period}] -clock clk [get_ports din]
set_input_delay -min 0 -clock clk [get_ports din]

# reset release
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]

# outputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
