current_design sequencer

# CLOCKS
create_clock -name CLK400 -period 2.5 -waveform {0 1.25} [get_ports CLK400]
create_clock -name CLK50 -period 20 -waveform {0 10} [get_ports CLK50]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BOUNDARY
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.017 [all_outputs]

# CE and WE are held from 1.0 ns before a CLK50 rise to 10 ns after it.
set_input_delay -clock CLK50 -max 19.0 [get_ports {CE WE}]
set_input_delay -clock CLK50 -min 10.0 [get_ports {CE WE}]

# Reset is released at any time and followed by one idle CLK50 cycle, which the count
# needs to settle, so its release is not timed against either clock.
set_false_path -from [get_ports RST_N]

# Each output must settle within the phase in which it changes. The outputs drive buffers
# in the macro and are never sampled, so they get no hold check.
set_output_delay -clock CLK400 -max 0.0 [all_outputs]

# SAMPLERS
# The two samplers are clocked through NOR gates by the CLK400 fall in phases 3 and 0.
# A new sample moves an output only with the next count change, within the following phase.
set samplers [all_registers -fall_clock [get_clocks CLK400]]
if {[llength $samplers] != 3} {
  error "expected the three CLK50 sampling registers, found [llength $samplers]"
}
set_multicycle_path -setup 2 -from $samplers -to [all_outputs]

# CE and WE move an output only once CLK50 rises, 1.0 ns after they arrive, and that
# output must settle within phase 0.
set_multicycle_path -setup 9 -from [get_ports {CE WE}] -to [all_outputs]
