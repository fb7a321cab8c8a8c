# ----------------------------------------------------------------------------
# constraint.sdc  Timing constraints for dsm_test
# ----------------------------------------------------------------------------
current_design dsm_test

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 488.28125

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set async_inputs [get_ports {rst_n pd test_en}]
set data_inputs  [get_ports bitstream]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Asynchronous controls
# rst_n, pd and test_en have no relation to clk and are not timed. The set
# and reset they drive are released while stop_sync still holds every
# register at its reset value, and test_en only enters mode_sync.
set_input_delay -clock clk 0.0 $async_inputs
set_false_path -from $async_inputs

# Bitstream
# The comparator's decision is valid from 200 ns before to 200 ns after the
# falling edge that samples it.
set bitstream_hold  200.0
set bitstream_setup 200.0

set_input_delay -clock clk -clock_fall -max [expr {$clk_period - $bitstream_setup}] $data_inputs
set_input_delay -clock clk -clock_fall -min $bitstream_hold $data_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set analog_outputs [get_ports {int_rst test_sel test_count[*] test_pass}]

set_output_delay -clock clk -max 50.0 $analog_outputs
set_output_delay -clock clk -min 0.0  $analog_outputs
set_load 0.020 $analog_outputs
