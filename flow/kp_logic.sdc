# kp_logic timing constraints, one 250 MHz clock at the slow and fast corners

source /opt/signoff/sdc.tcl

set period 4.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set data_inputs [get_ports {data_even[*] data_odd[*]}]
set host_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write reg_read}]
set host_outputs [get_ports {reg_read_data[*] word[*] word_valid bw_code[*] trim_even[*] trim_odd[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 $data_inputs
set_load 0.005 $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]
set_load 0.010 $host_outputs

# kp_demux4 clock-to-output in ns, from the demux_clock_to_output bench (signoff sim at the analog corners
# slow and fast, runs/flow/demux_slow and runs/flow/demux_fast): 195.7 to 217.4 ps slow, 116.0 to 128.5 ps fast
set demux_clock_to_output_max 0.2174
set demux_clock_to_output_min 0.1160

# Both demultiplexers launch on the even bank's phase 0, and clk is that bank's phase 2, 2 ns later.
# Data launched at phase 0 reaches our port at 2 ns + clock-to-output after the previous clk edge
# and is captured on the next one, so the input delay is half a period plus the clock-to-output.
# It counts from the clk port, because the demultiplexers see none of our clock tree.
set phase_offset [expr {$period / 2.0}]
set_input_delay -clock clk -max [expr {$phase_offset + $demux_clock_to_output_max}] $data_inputs
set_input_delay -clock clk -min [expr {$phase_offset + $demux_clock_to_output_min}] $data_inputs

# Host register bus and code outputs
# We assume a host on the same clock tree that launches and samples with a fifth of the period on its
# side, so its budgets count from our registers' mean clock arrival rather than from the clk port.
set host_share [expr {0.20 * $period}]
set host_clock [at_mean_arrival clk]
set_input_delay {*}$host_clock -max $host_share $host_inputs
set_input_delay {*}$host_clock -min 0.0 $host_inputs
set_output_delay {*}$host_clock -max $host_share $host_outputs
set_output_delay {*}$host_clock -min 0.0 $host_outputs

# Asynchronous reset
# rst_n asserts at once and its release is resynchronised in the RTL, so only a bound on its
# arrival is kept and no hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $period
set_false_path -hold -from [get_ports rst_n]
