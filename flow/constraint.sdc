# -----------------------------------------------------------------------------
# constraint.sdc    clk_d at 2.56 MHz, the core's edges, 5% derate
# -----------------------------------------------------------------------------
# period and high time
# clk_d is ph2 delayed: high for ph2 less its gaps, so 170 ns of the 390.625 ns is taken.
set clk_period 390.625
set high   170.0

create_clock -name clk_d -period $clk_period -waveform [list 0 $high] [get_ports clk]
# Jitter of clk_d moves a setup check only: a hold check compares one edge with itself.
set_clock_uncertainty -setup 1.0 [get_clocks clk_d]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# codes from the latches
# d and par_q settle at least 10 ns before the clk_d rise and hold until after its fall.
set_input_delay -max [expr {$clk_period - 10.0}] -clock clk_d [get_ports {d[*] par_q}]
set_input_delay -min 20.0 -clock clk_d [get_ports {d[*] par_q}]

# len is static configuration, read at the start of each dump
set_input_delay [expr {$clk_period / 2}] -clock clk_d [get_ports {len[*]}]

# rst_n is asynchronous; the engine releases it at the second clk_d rise
set_false_path -from [get_ports rst_n]

# cal_sel to elemmux: launched at the clk_d fall, settled 20 ns later
set_output_delay -max [expr {$clk_period - 20.0}] -clock clk_d -clock_fall [get_ports {cal_sel[*]}]
set_output_delay -min 0.0 -clock clk_d -clock_fall [get_ports {cal_sel[*]}]

# codes, table and flags to the decimator, in the clk_d domain
set data_out [get_ports {y_corr[*] y_raw[*] tbl_addr[*] tbl_data[*] done ovl}]
set_output_delay -max [expr {$clk_period / 2}] -clock clk_d $data_out
set_output_delay -min 0.0 -clock clk_d $data_out

set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
