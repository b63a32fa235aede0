# TAPCELL_TCL of block lsbus4 (ORFS floorplan step 2_3, after POST_FLOORPLAN_TCL placed the shifters FIRM).
# 1. The kit rows: what the kit platform's own tapcell.tcl does (`cut_rows`; the kit has no tap cell).
# 2. The double-height rows (site KULS_LS_SITE): kuls_tap (KULS_TAP_MASTER) placed FIXED so that the tie strips
#    of two neighbouring taps are at most KULS_TAP_GAP_UM apart edge to edge and a row end at most half of it
#    from a tap (docs/frame.md "Tap policy": tap_gap_limit_um = 2 x min(LU.a, LU.b) from the rule table,
#    kuls.layout.taps; spec.yaml taps). Taps spread evenly from the row's first to its last site, each moved
#    left to the nearest free sites if a shifter is there; a gap over the limit after that stops the flow.
cut_rows

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set db [ord::get_db]
set tap [$db findMaster $::env(KULS_TAP_MASTER)]
if { $tap == "NULL" } { error "lsbus4: tap master $::env(KULS_TAP_MASTER) not in the LEFs read" }
set site_name $::env(KULS_LS_SITE)
set gap [expr { round($::env(KULS_TAP_GAP_UM) * $dbu) }]
set tw [$tap getWidth]
set ntap 0
foreach row [$block getRows] {
  if { [[$row getSite] getName] != $site_name } { continue }
  set bb [$row getBBox]
  set xl [$bb xMin]; set xh [$bb xMax]; set yl [$bb yMin]; set yh [$bb yMax]
  set sw [[$row getSite] getWidth]
  # sites taken in this row (the shifters placed by floorplan.tcl)
  set busy {}
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] } { continue }
    set ib [$inst getBBox]
    if { [$ib yMax] <= $yl || [$ib yMin] >= $yh } { continue }
    lappend busy [list [$ib xMin] [$ib xMax]]
  }
  set w [expr { $xh - $xl }]
  set n [expr { int(ceil(double($w - $tw) / ($gap + $tw))) + 1 }]
  set xs {}
  for { set k 0 } { $k < $n } { incr k } {
    set x [expr { $xl + int(double($k) * ($w - $tw) / ($n - 1) / $sw) * $sw }]
    while { 1 } {
      set hit 0
      foreach b $busy {
        if { $x < [lindex $b 1] && $x + $tw > [lindex $b 0] } { set hit 1; set x [expr { $x - $sw }]; break }
      }
      if { !$hit } { break }
      if { $x < $xl } { error "lsbus4: no free sites for tap $k in row [$row getName]" }
    }
    lappend xs $x
  }
  set prev_end $xl
  foreach x $xs {
    set g [expr { $x - $prev_end }]
    if { $g > ($prev_end == $xl ? $gap / 2 : $gap) } {
      error "lsbus4: row [$row getName]: tap gap [expr {double($g)/$dbu}] um over the limit"
    }
    set prev_end [expr { $x + $tw }]
  }
  if { $xh - $prev_end > $gap / 2 } { error "lsbus4: row [$row getName]: last tap too far from the row end" }
  set i 0
  foreach x $xs {
    set name "kuls_tap_[$row getName]_$i"
    set inst [odb::dbInst_create $block $tap $name]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $yl
    $inst setPlacementStatus FIRM
    lappend busy [list $x [expr { $x + $tw }]]
    incr i
    incr ntap
  }
  puts "lsbus4: [$row getName] [$row getOrient]: $i taps at [lmap x $xs {expr {double($x - $xl)/$dbu}}] um"
}
puts "lsbus4: $ntap taps ($::env(KULS_TAP_MASTER)) in rows of site $site_name"
