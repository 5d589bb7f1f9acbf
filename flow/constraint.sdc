current_design sar_logic

set period 200.0
set port_delay [expr {0.2 * $period}]  ;# ports face the analog block, which gets 20 % of the cycle each way

# CLOCK
create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay $port_delay -clock clk $inputs
set_output_delay $port_delay -clock clk [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
