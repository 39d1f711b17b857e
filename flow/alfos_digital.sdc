current_design alfos_digital

# CLOCK
set period 312.5
create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# The reset is asynchronous, but its release is still timed against clk for recovery and removal.
# A fifth of the period is left outside each port.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
