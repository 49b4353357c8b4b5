current_design bank_probe

set clock_period 10.0

create_clock -name clk -period $clock_period [get_ports clk]
set_input_delay [expr {$clock_period * 0.2}] -clock clk [get_ports rst_n]
set_output_delay 0.0 -clock clk [get_ports {pad[*]}]
