# pixel_logic on the array's serial clock
source /opt/signoff/sdc.tcl

set period 589.6
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The coefficient, strobes, reset and select come from registers of the array (coefgen and the
# row logic) on the same clock, shift_in comes from the neighbouring pixel's readout and
# shift_out goes to the next one. We allow 20 % of the period for the column wiring and its
# buffers on each side. The minimum is 0 from the mean clock arrival, so only the far
# register's clock-to-output time stands between its edge and ours. The comparator's d
# settles microseconds before the start strobe, so the same budget is loose for it.
set outside [at_mean_arrival clk]
set io_delay [expr {0.2 * $period}]
set_input_delay {*}$outside -max $io_delay $data_inputs
set_input_delay {*}$outside -min 0 $data_inputs
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
