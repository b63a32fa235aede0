# POST_FLOORPLAN_TCL of block lsbus4.
# 1. Keep ORFS's port buffering (VDD-powered buffers) off the VDDL-domain inputs.
# 2. Place the four level shifters FIRM on double-height rows, two in an R0 row and two in an MX row,
#    so the block proves both orientations (the placer alone may put all of them in R0).
set lo_nets [get_nets {in_lo[*]}]
if { [llength $lo_nets] != 4 } {
  error "lsbus4: expected 4 in_lo nets, found [llength $lo_nets]"
}
set_dont_touch $lo_nets

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set ls_master $::env(KULS_LS_MASTER)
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
set r0_row {}
set mx_row {}
foreach r $dh_rows {
  set o [lindex $r 1]
  if { $o == "R0" && $r0_row == {} } { set r0_row [lindex $r 2] }
  if { $o == "MX" && $mx_row == {} && $r0_row != {} } { set mx_row [lindex $r 2] }
}
if { $r0_row == {} || $mx_row == {} } {
  error "lsbus4: need one R0 and one MX row of site $site_name"
}

# shifters i = 0,1 -> R0 row, 2,3 -> MX row; x spread over the row, on the site grid
set insts {}
foreach i {0 1 2 3} {
  set inst [$block findInst "u_ls$i"]
  if { $inst == "NULL" } { error "lsbus4: instance u_ls$i not found" }
  if { [[$inst getMaster] getName] != $ls_master } { error "lsbus4: u_ls$i is not $ls_master" }
  lappend insts $inst
}
foreach i {0 1 2 3} {
  set row [expr { $i < 2 ? $r0_row : $mx_row }]
  set bbox [$row getBBox]
  set site_w [[$row getSite] getWidth]
  set xl [$bbox xMin]
  set w [expr { [$bbox xMax] - $xl }]
  set frac [expr { ($i % 2) == 0 ? 0.15 : 0.60 }]
  set x [expr { $xl + int($w * $frac / $site_w) * $site_w }]
  set y [lindex [$row getOrigin] 1]
  set inst [lindex $insts $i]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  puts "lsbus4: u_ls$i at ([expr {double($x)/$dbu}], [expr {double($y)/$dbu}]) [$row getOrient] FIRM"
}
