set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)

# LOAD
# One corner is loaded at a time, because two corners in one session mix the latencies
# of the NOR-gated sampler clocks.
define_corners $corner
read_liberty -corner $corner $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# The hold of each count bit against CLK400 at the NOR gates is only checked with this on.
sta::set_gated_clk_checks_enabled 1

# OpenSTA takes the hold of a NOR gate's enable against the CLK400 rise one period before
# the rise that launched it, which adds 2.5 ns. The count must in fact hold until that same
# rise reaches the gate, so hold at the gates is taken from the path itself.
proc end_slack {delay end} {
  if {$delay == "min" && [$end is_gated_clock]} {
    return [expr {[[$end path] arrival] - [$end target_clk_delay] - [$end margin]}]
  }
  return [$end slack]
}

proc worst_slack {delay args} {
  set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1000 \
    -endpoint_path_count 1 {*}$args]
  if {[llength $ends] == 0} {
    error "no $delay path found $args"
  }
  set worst 1e30
  foreach end $ends {
    set slack [end_slack $delay $end]
    if {$slack < $worst} {
      set worst $slack
    }
  }
  return [sta::format_time $worst 4]
}

# UNCONSTRAINED ENDPOINTS
set unconstrained {}
foreach pin [concat [get_pins -of_objects [all_registers] -filter "direction == input"] [all_outputs]] {
  set name [get_full_name $pin]
  if {[regexp {/(RESET_B|CLK)$} $name]} {
    continue
  }
  if {[llength [find_timing_paths -path_delay max -to $pin]] == 0} {
    lappend unconstrained $name
  }
}

# SLACK
set setup [worst_slack max]
set hold [worst_slack min]
set gate_pins [get_pins {late_gate/B late_gate/C edge_gate/B edge_gate/C}]
set gate_hold [worst_slack min -to $gate_pins]
set gate_setup [worst_slack max -to $gate_pins]

# REPORTS
set report $out/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input net fanout} > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input net fanout} >> $report
report_checks -path_delay min_max -to $gate_pins -format full_clock_expanded \
  -fields {slew cap input net fanout} > $out/clock_gate_$corner.rpt
set handle [open $out/clock_gate_$corner.rpt a]
puts $handle "Hold slack at the gates against the launching CLK400 rise: $gate_hold ns"
puts $handle "(the hold slack above is taken from the rise one period earlier)"
close $handle

# OUTPUT BUDGET
# The sequencer's share of the read path is 0.7 ns from the edge that moves an output.
# It is reported beside the slack and is not part of it.
set_output_delay -clock CLK400 -max 1.8 [all_outputs]
set output_budget [worst_slack max -to [all_outputs]]

write_sdf -scene $corner -divider . -digits 4 $out/sequencer_$corner.sdf

set handle [open $out/timing_$corner.txt w]
puts $handle "setup_slack $setup"
puts $handle "hold_slack $hold"
puts $handle "gate_setup_slack $gate_setup"
puts $handle "gate_hold_slack $gate_hold"
puts $handle "output_budget_slack $output_budget"
puts $handle "unconstrained [llength $unconstrained] [join $unconstrained { }]"
close $handle
puts "timing $corner: setup $setup hold $hold gate setup $gate_setup gate hold $gate_hold\
  output budget $output_budget"
