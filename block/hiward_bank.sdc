# hiward register bank constraints

current_design hiward_bank

# Clock of 10 ns, which the slow corner meets with room for the voters
set clk_period 10.0
set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port

# Ports at 20% of the period, behind and in front of kit flip-flops
set io_delay [expr {0.2 * $clk_period}]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $non_clock_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
set_load 0.01 [all_outputs]
