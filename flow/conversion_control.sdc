current_design conversion_control

# CLOCK
# Fast mode's 1 MHz, the shorter of the two periods
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# HOST PORTS
# The host launches and captures on the rising edge of clk and may take a fifth
# of the period on either side.
set host_inputs [get_ports {rst_n start fast_mode}]
set host_outputs [get_ports {code[*] done busy}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# ANALOG PORTS
# cmp settles within 300 ns of the rising edge and is taken on the falling edge.
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# The switch driver retimes run, int_rst, fast and chop on the next phase 1.
set driver_outputs [get_ports {run int_rst fast chop}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $driver_outputs
set_output_delay -clock clk -min 0.0 $driver_outputs

# bias_ok is asynchronous and enters a two-stage synchroniser, so it keeps a
# bound on its delay and no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports bias_ok]
set_false_path -hold -from [get_ports bias_ok]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
