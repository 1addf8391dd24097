current_design cal_sar

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# pg and iwok are asynchronous and reach only reset pins and synchronisers, so a budget of a fifth of
# the period is enough. cmp comes from the latch, settled long before the edge that reads it.
set inputs [get_ports {pg cmp iwok}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
