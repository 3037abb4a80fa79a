# ----------------------------------------------------------------------------
# olacount_seq.sdc    sequencer clock, ports and derates
# ----------------------------------------------------------------------------
current_design olacount_seq

# ---- clock -----------------------------------------------------------------
set clock_period 10.0
create_clock -name clock -period $clock_period [get_ports clock]
set_clock_uncertainty -setup 0.2  [get_clocks clock]
set_clock_uncertainty -hold  0.05 [get_clocks clock]

# ---- ports -----------------------------------------------------------------
# The register port and reset come from logic on the same clock, and the row
# lines go to buffers at the array's edge: each side takes a fifth of the period.
set inputs [get_ports {reset_n reg_write reg_address[*] reg_data[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay  -clock clock -max [expr {0.2 * $clock_period}] $inputs
set_input_delay  -clock clock -min 0.0 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clock -max [expr {0.2 * $clock_period}] [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]

# ---- derates ---------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
