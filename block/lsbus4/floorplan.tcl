# POST_FLOORPLAN_TCL of block lsbus4.
# 1. Keep ORFS's port buffering (VDD-powered buffers) off the VDDL-domain inputs.
# 2. Place the level shifters FIRM on double-height rows as KULS_LS_PLAN says (instance:master:orientation,
#    spec.yaml shifters): those planned R0 in the lowest R0 row, those planned MX in the MX row above it, so
#    the block proves both orientations (the placer alone may put all of them in R0). Each instance's master
#    must still be the planned one after the step's repair_timing, during which pre_floorplan.tcl held it
#    dont_touch; the mark is released here (global_connect skips dont_touch instances).
set plan {}
foreach entry $::env(KULS_LS_PLAN) {
  set f [split $entry :]
  if { [llength $f] != 3 || [lsearch -exact {R0 MX} [lindex $f 2]] < 0 } {
    error "lsbus4: KULS_LS_PLAN entry '$entry' is not instance:master:R0|MX"
  }
  lappend plan $f
}
set lo_nets [get_nets {in_lo[*]}]
if { [llength $lo_nets] != [llength $plan] } {
  error "lsbus4: expected [llength $plan] in_lo nets (one per planned shifter), found [llength $lo_nets]"
}
set_dont_touch $lo_nets

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set site_name $::env(KULS_LS_SITE)

# double-height rows of our site, bottom to top
set dh_rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] == $site_name } {
    lappend dh_rows [list [lindex [$row getOrigin] 1] [$row getOrient] $row]
  }
}
set dh_rows [lsort -integer -index 0 $dh_rows]
puts "lsbus4: [llength $dh_rows] rows of site $site_name"
set rows [dict create]
foreach r $dh_rows {
  set o [lindex $r 1]
  if { $o == "R0" && ![dict exists $rows R0] } { dict set rows R0 [lindex $r 2] }
  if { $o == "MX" && ![dict exists $rows MX] && [dict exists $rows R0] } { dict set rows MX [lindex $r 2] }
}
if { ![dict exists $rows R0] || ![dict exists $rows MX] } {
  error "lsbus4: need one R0 and one MX row of site $site_name"
}

# in each row, its shifters spread from 15 % of the row width in steps of 45 %, on the site grid
set k_in_row [dict create R0 0 MX 0]
foreach f $plan {
  lassign $f name master orient
  set inst [$block findInst $name]
  if { $inst == "NULL" } { error "lsbus4: instance $name not found" }
  if { [[$inst getMaster] getName] != $master } {
    error "lsbus4: $name is [[$inst getMaster] getName], planned $master"
  }
  if { ![$inst isDoNotTouch] } { error "lsbus4: $name not dont_touch: pre_floorplan.tcl did not run" }
  $inst setDoNotTouch 0
  set row [dict get $rows $orient]
  set k [dict get $k_in_row $orient]
  dict incr k_in_row $orient
  set bbox [$row getBBox]
  set site_w [[$row getSite] getWidth]
  set xl [$bbox xMin]
  set w [expr { [$bbox xMax] - $xl }]
  set frac [expr { 0.15 + 0.45 * $k }]
  if { $frac > 0.85 } { error "lsbus4: more than two shifters planned in the $orient row" }
  set x [expr { $xl + int($w * $frac / $site_w) * $site_w }]
  set y [lindex [$row getOrigin] 1]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  puts "lsbus4: $name ($master) at ([expr {double($x)/$dbu}], [expr {double($y)/$dbu}]) [$row getOrient] FIRM"
}
