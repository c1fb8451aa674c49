# KIT CELLS PLACED BY HAND
# Every kit cell that the RTL instantiates keeps its size and place in the logic, and so do
# the nets it drives, so that the resizer puts no buffer between two of them or before a port.
set rtl_handle [open [lindex $::env(VERILOG_FILES) 0]]
set rtl [read $rtl_handle]
close $rtl_handle

set kept {}
foreach {match name} [regexp -all -inline {\msg13g2_\w+\s+(\w+)\s*\(} $rtl] {
  set cell [get_cells $name]
  if {[llength $cell] != 1} {
    error "hand-placed cell $name of the RTL is not in the netlist"
  }
  lappend kept $cell
}
if {[llength $kept] == 0} {
  error "found no hand-placed kit cell in the RTL"
}

# The power grid's global connection skips dont_touch cells, so they are connected here.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $kept
foreach cell $kept {
  foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
    set_dont_touch [get_nets -of_objects $pin]
  }
}
puts "preserve: [llength $kept] hand-placed cells and their output nets are dont_touch"

# CLOCK INVERTERS
# The clock tree step clones an inverter in front of a register clock next to each of its
# loads (repair_clock_inverters), which took CLK50 past the fanout limit, so they are kept.
foreach pin [all_registers -clock_pins] {
  foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
    set cell [get_cells -of_objects $driver]
    if {[string match sg13g2_inv_* [get_property $cell ref_name]]} {
      set_dont_touch $cell
    }
  }
}

# FANOUT
# A net that feeds hand-placed cells and has more loads than the kit's default fanout limit
# of 8 keeps them on its driver, and other loads move behind a buffer of its own: register
# clock pins alone where that is enough, so that a clock reaches its data loads first. The
# resizer would otherwise stop with RSZ-3006 when it tries to buffer a dont_touch load, and
# placement removes buffers that are not dont_touch.
set clock_pins [all_registers -clock_pins]
set split 0
foreach net [get_nets *] {
  set loads [get_pins -of_objects $net -filter "direction == input"]
  if {[llength $loads] <= 8} {
    continue
  }
  set others {}
  set clocks {}
  set hand 0
  foreach pin $loads {
    if {[lsearch -exact $kept [get_cells -of_objects $pin]] >= 0} {
      incr hand
    } else {
      lappend others $pin
      if {[lsearch -exact $clock_pins $pin] >= 0} {
        lappend clocks $pin
      }
    }
  }
  if {$hand == 0 || [llength $others] == 0} {
    continue
  }
  if {[llength $loads] - [llength $clocks] + 1 <= 8} {
    set others $clocks
  }
  if {[llength $loads] - [llength $others] + 1 > 8} {
    error "[get_full_name $net] drives $hand hand-placed cells, too many for the fanout limit"
  }
  insert_buffer -net [get_full_name $net] -load_pins $others -buffer_cell sg13g2_buf_1 \
    -buffer_name fanout_split
  set moved [get_nets -of_objects [lindex $others 0]]
  set_dont_touch [get_cells -of_objects [get_pins -of_objects $moved -filter "direction == output"]]
  incr split
}
puts "preserve: $split nets split for fanout"
