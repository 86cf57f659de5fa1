current_design agolf_ctrl

# CLOCKS
# One frame of the tester, repeated every 1000 ns so that every pair of edges
# is timed: SCLK at 10 MHz rises at 50, 150 ... ns, and SEN rises at 0, half a
# period ahead of the first rising edge, and falls half a period after the
# last (at 800 ns for 8 bits, 900 ns for the pair's 9). SEN is also data to
# the SCLK side (the shift enable).
set frame_bits [expr {7 + $::env(AGOLF_CHANNELS)}]
create_clock -name sclk -period 100 -waveform {50 100} [get_ports sclk]
create_clock -name sen -period 1000 -waveform [list 0 [expr {100 * $frame_bits}]] [get_ports sen]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_input_transition 0.5 [all_inputs]

# The tester changes SDI at SCLK's fall, up to 10 ns late.
set_input_delay -clock sclk -clock_fall -max 10 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports sdi]

# RSTN is asynchronous and is released with SCLK and SEN idle, at least one
# SCLK period before SEN rises. Its release keeps that bound and no hold check.
set_input_delay -clock sen 0 [get_ports rstn]
set_max_delay 100 -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]

# OUTPUTS
# The outputs drive the switch drivers of the capacitor banks and the test
# gates' inverters in the analog block: about 10 fF of gates plus the wire, so
# 20 fF. The analog side has no clock, so the delay only asks that a new word
# settles before the next frame can start (within 150 ns of SEN's fall for 8
# bits, 50 ns for 9).
set_load 0.02 [all_outputs]
set_output_delay -clock sen -max 50 [all_outputs]
set_output_delay -clock sen -min 0 [all_outputs]
