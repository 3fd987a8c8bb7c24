# zcs_search timing constraints

current_design zcs_search

# READY clock
# The search takes one decision in each 78 ms cycle of the 12.8 Hz clock. We time it
# at 20 ns instead, about four million times shorter, so the slack reads as margin.
set clk_period 20.0
create_clock -name ready -period $clk_period [get_ports ready]

# ports
# UP settles about 4 ns before READY rises at tt (design notes), so its input delay
# leaves only that window. RSTN from the power-on reset and D to the code latches
# each get a fifth of the period.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay [expr {$clk_period - 4.0}] -clock ready [get_ports up]
set_input_delay [expr {0.2 * $clk_period}] -clock ready [get_ports rstn]
set_output_delay [expr {0.2 * $clk_period}] -clock ready [get_ports {d[*]}]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
