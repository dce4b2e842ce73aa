# sukha_cal timing, 1 MHz calibration clock

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator
# The comparator latch is strobed on the falling edge, so cmp is timed from that
# edge. It settles well within 100 ns.
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1 [get_ports cmp]

# codec reset
# rst_n is asynchronous to clk, and its release is synchronised inside the block.
# The other registers hold their reset value until the synchroniser passes the
# release on, so only the assertion is timed and the removal and hold checks are
# dropped. The 20 ns budget keeps rst_n within the trim budget below.
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# trim to the DAC
# trim must settle before the falling-edge strobe of the comparator: 50 ns after
# the rising edge leaves the DAC and the sense path 450 ns.
set_output_delay -clock clk -clock_fall -max 450 [get_ports {trim[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {trim[*]}]

# done to the codec
set_output_delay -clock clk -max 100 [get_ports done]
set_output_delay -clock clk -min 0 [get_ports done]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
