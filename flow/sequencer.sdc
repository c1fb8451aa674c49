current_design sequencer

# CLOCKS
create_clock -name CLK400 -period 2.5 -waveform {0 1.25} [get_ports CLK400]
create_clock -name CLK50 -period 20 -waveform {0 10} [get_ports CLK50]

# CLK50 is divided from CLK400 outside the macro and lags it by 0 to 0.8 ns. The lag is
# given as uncertainty between the two clocks, late for a CLK50 launch and for a CLK50
# capture in a hold check, so that paths within CLK50 do not see it.
set_clock_uncertainty -setup 0.8 -from [get_clocks CLK50] -to [get_clocks CLK400]
set_clock_uncertainty -hold 0.8 -from [get_clocks CLK400] -to [get_clocks CLK50]

# RUN GATE
# run_gate passes CLK400 to run while run_change_n is low. CLK50 reaches that enable through
# start, and so does run itself, so the enable's arc through the gate is cut. run is then
# clocked by the CLK400 fall alone.
set_disable_timing -from B -to Y [get_cells run_gate]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BOUNDARY
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.017 [all_outputs]

# CE and WE are held from 1.0 ns before a CLK50 rise to 10 ns after it.
set_input_delay -clock CLK50 -max 19.0 [get_ports {CE WE}]
set_input_delay -clock CLK50 -min 10.0 [get_ports {CE WE}]

# Reset is released at any time and followed by one idle CLK50 cycle, which the sequencer
# needs to settle, so its release is not timed against either clock.
set_false_path -from [get_ports RST_N]

# Each output must settle within the phase in which it changes. The outputs drive buffers
# in the macro and are never sampled, so they get no hold check.
set_output_delay -clock CLK400 -max 0.0 [all_outputs]

# CE and WE reach CLK400 logic only through terms gated by CLK50, so they act from the CLK50
# rise, 1.0 ns after they arrive, and must settle within phase 0. Their hold is taken against
# the CLK400 rise on that CLK50 edge.
set_multicycle_path -setup 9 -from [get_ports {CE WE}] -to [get_clocks CLK400]
set_multicycle_path -hold 8 -from [get_ports {CE WE}] -to [get_clocks CLK400]

# CLK400 SAMPLE
# The register behind sample_delay takes CLK400 as data just after each CLK50 edge. The rise
# of CLK400 must reach D before the sample at zero lag, which is a setup check on the same
# edge, so the rise gets a launch multiplier of 0. The default hold of the fall against the
# next CLK50 edge is the other end of the window, the fall after the sample at 0.8 ns lag.
set sample_clock [get_nets -of_objects [get_pins sample_delay/X]]
set sample_data [get_pins -of_objects [get_cells -of_objects [get_pins -of_objects $sample_clock \
  -filter "direction == input"]] -filter "direction == input && name == D"]
if {[llength $sample_data] != 1} {
  error "expected one register clocked through sample_delay, found [llength $sample_data]"
}
set_multicycle_path -setup -start 0 -rise_from [get_clocks CLK400] -to $sample_data

# DONE
# done is clocked only by the CLK400 fall in phase 1. Its reset is released by the CLK50 rise,
# which is timed against that fall, two periods on, and removed against the fall before it.
set done_register [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects \
  [get_pins done_gate/Y]] -filter "direction == input"]]
if {[llength $done_register] != 1} {
  error "expected one register clocked through done_gate, found [llength $done_register]"
}
set done_reset [get_pins -of_objects $done_register -filter "name == RESET_B"]
set_multicycle_path -setup -end 2 -from [get_ports CLK50] -to $done_reset
set_multicycle_path -hold -end 1 -from [get_ports CLK50] -to $done_reset

# done rises in phase 1, when the count's terms already hold every output that phase 0 holds,
# and falls with CLK50, which gates every term that opening drives, so it moves no output.
set_false_path -from $done_register -to [all_outputs]

# ACCESS LATCHES
# go and write are open while CLK50 is low and closed by its rise, and CE and WE reach them a
# full setup before that rise, which is their own check. They move only while CLK50 is low,
# when every output term that they feed is gated by CLK50 or by a count bit that is back at 0,
# so no path from them to an output is timed.
set access_latches [get_cells {go_latch write_latch}]
if {[llength $access_latches] != 2} {
  error "expected the latches go_latch and write_latch, found [llength $access_latches]"
}
set_false_path -from $access_latches -to [all_outputs]
