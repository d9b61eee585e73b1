# =============================================================================
# constraint.sdc
# Clock, derate and port delays of the decimation filter
# =============================================================================

current_design jasrez_decimator

set period        100.0
set input_max     10.0
set input_min     2.0
set reset_max     10.0
set reset_min     2.0
set output_max    10.0
set output_min    0.0
set output_load   0.010

# Clock
create_clock -name clk -period $period [get_ports clk]

# Derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Inputs
# DOUT moves 2.62 ns (ff) to 4.77 ns (ss) after the rising edge: clockgen bench, both speeds, schematic, 1 mV, 20 fF
set_input_delay -clock clk -max $input_max [get_ports bit_in]
set_input_delay -clock clk -min $input_min [get_ports bit_in]

# rst_n is asynchronous, but a delay against clk keeps the recovery and removal
# checks of the two release flip-flops
set_input_delay -clock clk -max $reset_max [get_ports rst_n]
set_input_delay -clock clk -min $reset_min [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {bit_in rst_n}]

# Outputs
set_output_delay -clock clk -max $output_max [get_ports {data[*] valid}]
set_output_delay -clock clk -min $output_min [get_ports {data[*] valid}]
set_load $output_load [get_ports {data[*] valid}]
