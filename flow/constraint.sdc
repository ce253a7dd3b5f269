# test_ctrl timing at 10 MHz

current_design test_ctrl

set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# TEST and PD clear the reset synchroniser, whose two flops may take its release
# at either edge, and DET enters a two-flop synchroniser of its own. QCODE is static while TEST is low and is taken on the
# first clock after the release.
set_false_path -from [get_ports test]
set_false_path -from [get_ports pd]
set_false_path -from [get_ports det]
set_false_path -from [get_ports {qcode[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {test pd det qcode[*]}]

# Outputs
# QSEL, KICK, DONE and SDO drive the tank trims, the kick driver and the pads,
# which are given a fifth of the period outside the block.
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
