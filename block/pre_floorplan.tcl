# hiward register bank, before floorplan

# Connect supplies first, because global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Tell whether a hiward cell is combinational, by its Liberty pins
proc hiward_combinational { master } {
  set lib_cells [get_lib_cells */$master]
  if { [llength $lib_cells] == 0 } {
    error "hiward: no Liberty for $master"
  }
  foreach pin [get_lib_pins -of_objects [lindex $lib_cells 0]] {
    if { [get_property $pin is_register_clock] } {
      return 0
    }
  }
  return 1
}

# Keep the combinational hiward cells from buffer removal and resizing.
# Flip-flops stay free, because clock-tree synthesis reconnects their clocks.
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if { ![string match hiward_* $master] } {
    continue
  }
  if { ![dict exists $kept $master] } {
    dict set kept $master [expr { [hiward_combinational $master] ? 0 : -1 }]
  }
  if { [dict get $kept $master] >= 0 } {
    $inst setDoNotTouch 1
    dict incr kept $master
  }
}
dict for {master count} $kept {
  if { $count >= 0 } {
    puts "hiward: $count instances of $master marked dont_touch"
  } else {
    puts "hiward: $master has a clock pin and is left free"
  }
}
if { [dict size $kept] == 0 } {
  error "hiward: no hiward cell in the design"
}
