set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)

# LOAD
# One corner is loaded at a time, because two corners in one session mix the latencies
# of the gated clocks.
define_corners $corner
read_liberty -corner $corner $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# The enables of the hand-placed clock gates are only checked with this on.
sta::set_gated_clk_checks_enabled 1

# OpenSTA takes the hold of a gate's enable against the clock edge one period before the edge
# that launched it, and adds that period to the launch. The count must in fact hold until
# the launching edge itself reaches the gate, so the shift is taken back.
#
# A latch whose data arrives while it is open borrows that time, and OpenSTA then gives it a
# slack of 0. Its setup slack is taken against its closing edge instead, half a period after
# the opening edge (every clock of the SDC has a 50% waveform).
proc end_slack {delay end} {
  set slack [$end slack]
  if {$delay == "min" && [$end is_gated_clock]} {
    set slack [expr {$slack - ([$end data_arrival_time] - [[$end path] arrival])}]
  }
  if {$delay == "max" && [$end is_latch_check]} {
    set period [sta::time_ui_sta [get_property [$end target_clk] period]]
    set closing [expr {[[$end target_clk_path] arrival] + $period / 2.0}]
    set slack [expr {$closing - [$end margin] - [$end data_arrival_time]}]
  }
  return $slack
}

# Path ends are read before the next search, which frees them.
proc worst_slack {delay args} {
  set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1000 \
    -endpoint_path_count 1 {*}$args]
  if {[llength $ends] == 0} {
    error "no $delay path found $args"
  }
  set worst 1e30
  set gated 1e30
  set lines {}
  foreach end $ends {
    set slack [end_slack $delay $end]
    set worst [expr {min($worst, $slack)}]
    if {[$end is_gated_clock]} {
      set gated [expr {min($gated, $slack)}]
      lappend lines "[get_full_name [$end pin]] $delay: [sta::format_time $slack 4] ns\
        (OpenSTA [sta::format_time [$end slack] 4] ns)"
    }
  }
  return [list [sta::format_time $worst 4] [sta::format_time $gated 4] $lines]
}

# UNCONSTRAINED ENDPOINTS
proc tied {pin} {
  if {[get_property $pin direction] != "input"} {
    return 0
  }
  foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
    if {[string match sg13g2_tie* [get_property [get_cells -of_objects $driver] ref_name]]} {
      return 1
    }
  }
  return 0
}

set unconstrained {}
foreach pin [concat [get_pins -of_objects [all_registers] -filter "direction == input"] [all_outputs]] {
  set name [get_full_name $pin]
  # Clock and reset pins of flip-flops and latches are no data endpoints.
  if {[regexp {/(RESET_B|CLK|GATE_N)$} $name] || [tied $pin]} {
    continue
  }
  if {[llength [find_timing_paths -path_delay max -to $pin]] == 0} {
    lappend unconstrained $name
  }
}

# SLACK
lassign [worst_slack max] setup gate_setup gate_setup_lines
lassign [worst_slack min] hold gate_hold gate_hold_lines
if {[llength $gate_setup_lines] == 0 || [llength $gate_hold_lines] == 0} {
  error "no clock gate check found"
}

# REPORTS
set report $out/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input net fanout} > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input net fanout} >> $report
set handle [open $out/clock_gate_$corner.rpt w]
puts $handle [join [concat $gate_setup_lines $gate_hold_lines] "\n"]
close $handle

# OUTPUT BUDGET
# The sequencer's share of the read path is 0.7 ns from the edge that moves an output,
# CLK400 for the count and CLK50 for phase 0, so the CLK50 lag is left out here.
set_clock_uncertainty -setup 0.0 -from [get_clocks CLK50] -to [get_clocks CLK400]
set_output_delay -clock CLK400 -max 1.8 [all_outputs]
set output_budget [lindex [worst_slack max -to [all_outputs]] 0]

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
