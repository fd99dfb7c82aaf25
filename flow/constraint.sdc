current_design jt_code_reg

# slot of the fastest corner (0.52 us at ff_hot), rounded down; a frame is 256 slots
set slot 500.0
set frame_period [expr {256 * $slot}]

# host write strobe, at most one write every 50 ns
create_clock -name we -period 50.0 [get_ports we]

# FRAME is high for the whole terminal slot, and LOAD for its second half
create_clock -name frame -period $frame_period -waveform [list 0.0 $slot] [get_ports frame]
create_clock -name load -period $frame_period -waveform [list [expr {$slot / 2}] $slot] [get_ports load]

# reset and enable are host levels with no clock of their own
create_clock -name host -period 50.0

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {we din[*] rst_n en}]
# FRAME and LOAD come from the decoder's minimum-size inverters, weaker than any
# library cell, so the smallest inverter stands in for them
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {frame load}]
set_load 0.005 [all_outputs]

# DIN is valid 25 ns before WE rises and held 2 ns after it
set_input_delay -clock we -max 25.0 [get_ports {din[*]}]
set_input_delay -clock we -min 2.0 [get_ports {din[*]}]
set_input_delay -clock host 0.0 [get_ports {rst_n en}]

# code, run and connect must settle within a quarter slot of LOAD, so the decoder
# sees the new code before the terminal slot ends
set_output_delay -clock load -clock_fall -max [expr {$slot / 4}] [get_ports {code[*] run connect}]
set_output_delay -clock load -clock_fall -min 0.0 [get_ports {code[*] run connect}]
set_output_delay -clock we -max 25.0 [get_ports busy]
set_output_delay -clock we -min 0.0 [get_ports busy]

# The host writes only while BUSY is low, so the holding register and the write
# toggle are stable at least half a slot before the LOAD that copies them, and
# BUSY falls long before the next write. These crossings are bounded to half a
# slot and have no hold check.
set_max_delay [expr {$slot / 2}] -ignore_clock_latency -from [get_clocks we] -to [get_clocks {frame load}]
set_max_delay [expr {$slot / 2}] -ignore_clock_latency -from [get_clocks load] -to [get_clocks we]
set_false_path -hold -from [get_clocks we] -to [get_clocks {frame load}]
set_false_path -hold -from [get_clocks load] -to [get_clocks we]

# Reset is released while FRAME, LOAD and WE are idle, and EN is taken at LOAD,
# so both are bounded to half a slot and have no hold or removal check.
set_max_delay [expr {$slot / 2}] -ignore_clock_latency -from [get_clocks host]
set_false_path -hold -from [get_clocks host]
