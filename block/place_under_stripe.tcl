# hiward register bank, one voter under a TopMetal1 stripe

# Fix one hiward_maj3_1 so that its poly crossing of the middle rail lies under the first
# VDD stripe of TopMetal1, where the grid drops a Metal1-to-TopMetal1 via stack onto that rail.
set hiward_master hiward_maj3_1
set hiward_crossing_x 0.24

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set top_metal [[ord::get_db_tech] findLayer TopMetal1]
set core [$block getCoreArea]

# Find the vertical TopMetal1 stripes of the middle rail's net inside the core
set stripe_net VDD
set net [$block findNet $stripe_net]
if { $net == "NULL" } {
  error "hiward: no net $stripe_net for the power grid"
}
set stripes {}
foreach swire [$net getSWires] {
  foreach wire [$swire getWires] {
    if { [$wire getTechLayer] != $top_metal || [$wire getDY] <= [$wire getDX] } {
      continue
    }
    if { [$wire xMin] >= [$core xMin] && [$wire xMax] <= [$core xMax] } {
      lappend stripes [list [$wire xMin] [$wire xMax]]
    }
  }
}
if { [llength $stripes] == 0 } {
  error "hiward: no $stripe_net stripe of TopMetal1 inside the core"
}
lassign [lindex [lsort -integer -index 0 $stripes] 0] stripe_left stripe_right

# Pick the first voter by name and a double-height row near the middle of the core
set voters {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == $hiward_master } {
    lappend voters [list [$inst getName] $inst]
  }
}
if { [llength $voters] == 0 } {
  error "hiward: no $hiward_master in the design"
}
set voter [lindex [lsort -index 0 $voters] 0 1]
set rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] == "hiward_dh" } {
    lappend rows $row
  }
}
if { [llength $rows] == 0 } {
  error "hiward: no hiward_dh row"
}
set middle [expr { ([$core yMin] + [$core yMax]) / 2 }]
set row [lindex $rows 0]
foreach candidate $rows {
  set distance [expr { abs([lindex [$candidate getOrigin] 1] - $middle) }]
  if { $distance < abs([lindex [$row getOrigin] 1] - $middle) } {
    set row $candidate
  }
}

# Put the crossing column on the stripe's centre line, on the row's site grid
lassign [$row getOrigin] row_x row_y
set site_width [[$row getSite] getWidth]
set crossing [expr { round($hiward_crossing_x * $dbu) }]
set centre [expr { ($stripe_left + $stripe_right) / 2 }]
set x [expr { $row_x + round(double($centre - $crossing - $row_x) / $site_width) * $site_width }]
if { $x + $crossing <= $stripe_left || $x + $crossing >= $stripe_right } {
  error "hiward: the crossing at x = [expr { double($x + $crossing) / $dbu }] misses the stripe"
}
$voter setOrient [$row getOrient]
$voter setLocation $x $row_y
$voter setPlacementStatus FIRM
puts [format "hiward: %s fixed at (%.2f, %.2f) %s, its crossing at x = %.2f under the %s stripe from %.2f to %.2f" \
  [$voter getName] [expr { double($x) / $dbu }] [expr { double($row_y) / $dbu }] [$row getOrient] \
  [expr { double($x + $crossing) / $dbu }] $stripe_net \
  [expr { double($stripe_left) / $dbu }] [expr { double($stripe_right) / $dbu }]]
