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

# codec reset, enable and the stage's live flag
# All three are asynchronous to clk, so only their direct paths to the outputs are timed.
# Into the registers they pass two-flop synchronisers or reset pins, and a release finds every
# register but a synchroniser's first stage at its reset value already. unmute also samples
# done, which falls at once on rst_n, and a late sample there delays the mute by one cycle.
set_input_delay -clock clk -max 20 [get_ports {rst_n en live}]
set_input_delay -clock clk -min 0 [get_ports {rst_n en live}]
set_false_path -from [get_ports {rst_n en live}] -to [all_registers -data_pins]
set_false_path -from [get_ports {rst_n en live}] -to [all_registers -async_pins]

# trim to the DAC
# trim must settle before the falling-edge strobe of the comparator: 50 ns after
# the rising edge leaves the DAC and the sense path 450 ns.
set_output_delay -clock clk -clock_fall -max 450 [get_ports {trim[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {trim[*]}]

# done to the codec, and the release, ramp and mute to the level shifters
set_output_delay -clock clk -max 100 [get_ports {done rel ramp[*] unmute}]
set_output_delay -clock clk -min 0 [get_ports {done rel ramp[*] unmute}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
