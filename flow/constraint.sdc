# Calibration logic: clk at 100 MHz, CKV at 400 MHz
current_design wacringadc_cal

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name ckv -period 2.5 [get_ports ckv]

# The clocks meet only at the first flops of the Gray-code synchronisers
# (rise_meta, fall_meta), so they are kept apart. The CKV counters also clear
# from rst_n, whose release is meant to be unrelated to CKV, so the recovery
# check against ckv is cut as well.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ckv]

# Ports
set data_inputs [list [get_ports rst_n] [get_ports start] [get_ports check]]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.1 $data_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
