# PRE_FILLCELL_TCL of block lsbus4 (ORFS step 5_3, on the routed design, before filler_placement FILL_CELLS).
# In each double-height row (site KULS_LS_SITE) that holds a shifter (KULS_LS_PLAN), the free span next to each
# side of each shifter (every site whose whole double height no instance covers, up to the first one that does)
# gets our fills, KULS_ROW_FILLS (widest first: kuls_fill_x2, then kuls_fill_x1 for an odd site), in the row's
# orientation: rails, VDDL stripes and wells run on through them. filler_placement then fills every other gap
# with the kit's fillers (FILL_CELLS).
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set db [ord::get_db]
set site_name $::env(KULS_LS_SITE)
set fills {}
foreach m $::env(KULS_ROW_FILLS) {
  set mm [$db findMaster $m]
  if { $mm == "NULL" } { error "lsbus4: fill master $m not in the LEFs read" }
  lappend fills $mm
}
set fills [lsort -command { apply {{a b} { expr { [$b getWidth] - [$a getWidth] } }} } $fills]
set nfill 0
foreach entry $::env(KULS_LS_PLAN) {
  set sh [$block findInst [lindex [split $entry :] 0]]
  lassign [$sh getLocation] sx sy
  set row "NULL"
  foreach r [$block getRows] {
    if { [[$r getSite] getName] == $site_name && [[$r getBBox] yMin] == $sy } { set row $r }
  }
  if { $row == "NULL" } { error "lsbus4: [$sh getName] is in no row of site $site_name" }
  set bb [$row getBBox]
  set xl [$bb xMin]; set xh [$bb xMax]; set yl [$bb yMin]; set yh [$bb yMax]
  set sw [[$row getSite] getWidth]
  set busy {}
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] } { continue }
    set ib [$inst getBBox]
    if { [$ib yMax] <= $yl || [$ib yMin] >= $yh || [$ib xMax] <= $xl || [$ib xMin] >= $xh } { continue }
    lappend busy [list [$ib xMin] [$ib xMax]]
  }
  set shb [$sh getBBox]
  foreach side {left right} {
    # the free span on this side: sites up to the nearest taken one (or the row end)
    if { $side == "left" } {
      set lim $xl
      foreach b $busy { if { [lindex $b 1] <= [$shb xMin] && [lindex $b 1] > $lim } { set lim [lindex $b 1] } }
      set a $lim; set e [$shb xMin]
    } else {
      set lim $xh
      foreach b $busy { if { [lindex $b 0] >= [$shb xMax] && [lindex $b 0] < $lim } { set lim [lindex $b 0] } }
      set a [$shb xMax]; set e $lim
    }
    set x $a
    foreach m $fills {
      while { $x + [$m getWidth] <= $e } {
        set inst [odb::dbInst_create $block $m "kuls_fill_[$sh getName]_${side}_$nfill"]
        $inst setOrient [$row getOrient]
        $inst setLocation $x $yl
        $inst setPlacementStatus PLACED
        set x [expr { $x + [$m getWidth] }]
        incr nfill
      }
    }
    puts "lsbus4: [$sh getName] $side: [expr {double($e - $a)/$dbu}] um free, filled to [expr {double($x - $a)/$dbu}]"
  }
}
puts "lsbus4: $nfill fills ($::env(KULS_ROW_FILLS)) next to the shifters"
