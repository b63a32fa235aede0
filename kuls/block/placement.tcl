# Placement of the level shifters in the routed block, read from OpenDB (kuls.block.run step placement).
# env: KULS_ODB (6_final.odb), KULS_LS_MASTERS (the shifter masters), KULS_LS_SITE (their rows' site).
# One line per instance of a listed master, parsed by kuls.block.readback.parse_odb_placement:
#   KULS place <inst> master <m> orient <o> x <um> y <um> status <s> row_orient <o of the site row at its origin>
#     dont_touch <0|1>
read_db $::env(KULS_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set masters $::env(KULS_LS_MASTERS)
set site_name $::env(KULS_LS_SITE)
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if { [lsearch -exact $masters $m] < 0 } { continue }
  lassign [$inst getLocation] x y
  set rowo "none"
  foreach row [$block getRows] {
    if { [[$row getSite] getName] != $site_name } { continue }
    set bb [$row getBBox]
    if { [$bb xMin] <= $x && $x < [$bb xMax] && [lindex [$row getOrigin] 1] == $y } {
      set rowo [$row getOrient]
    }
  }
  puts "KULS place [$inst getName] master $m orient [$inst getOrient] x [expr {double($x) / $dbu}]\
 y [expr {double($y) / $dbu}] status [$inst getPlacementStatus] row_orient $rowo\
 dont_touch [expr {[$inst isDoNotTouch] ? 1 : 0}]"
}
# The row cells (env KULS_ROW_MASTERS: kuls_tap, kuls_fill_x1, kuls_fill_x2), parsed by
# kuls.block.readback.parse_odb_rows:
#   KULS row <inst> master <m> orient <o> x <um> y <um> status <s> row <name of the site row at its origin|none>
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if { [lsearch -exact $::env(KULS_ROW_MASTERS) $m] < 0 } { continue }
  lassign [$inst getLocation] x y
  set rown "none"
  foreach row [$block getRows] {
    if { [[$row getSite] getName] != $site_name } { continue }
    set bb [$row getBBox]
    if { [$bb xMin] <= $x && $x < [$bb xMax] && [lindex [$row getOrigin] 1] == $y } { set rown [$row getName] }
  }
  puts "KULS row [$inst getName] master $m orient [$inst getOrient] x [expr {double($x) / $dbu}]\
 y [expr {double($y) / $dbu}] status [$inst getPlacementStatus] row $rown"
}
