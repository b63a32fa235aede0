# VDDL reach check on a routed block (run by kuls.block.run through `openroad -exit`).
# env: KULS_ODB (6_final.odb), KULS_LS_MASTERS (the shifter masters), KULS_SUPPLY (net, default VDDL),
# KULS_ERR (PSM error file).
# Prints one line per fact, prefixed "KULS " and parsed by kuls.block.judge.parse_vddl:
#   KULS inst <name> master <m> orient <o> row_orient <o> iterm_net <net> pins <n> covered <n> status <s>
#   KULS lonet <port> net <net> sinks <inst/pin:master,...>     (ports matching KULS_LO_PORTS)
#   KULS psm_connected <0|1>
# A pin rect counts as covered when a special-wire rectangle of the supply net on the same layer overlaps
# it across the narrower of the two in both directions (stripe on the pin, or pin over the stripe); PSM's check_power_grid proves that the stripes
# reach the supply's terminals (ring/pins) through the via stacks and that no instance is left floating.
read_db $::env(KULS_ODB)
set block [ord::get_db_block]
set supply [expr {[info exists ::env(KULS_SUPPLY)] ? $::env(KULS_SUPPLY) : "VDDL"}]
set masters $::env(KULS_LS_MASTERS)
set net [$block findNet $supply]
if { $net == "NULL" } {
  puts "KULS no_net $supply"
  exit 0
}

# special-wire rectangles of the supply by layer
set sw_rects [dict create]
foreach sw [$net getSWires] {
  foreach sb [$sw getWires] {
    if { [$sb isVia] } { continue }
    dict lappend sw_rects [[$sb getTechLayer] getName] [list [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
  }
}

proc row_orient_at { block site_name x y } {
  foreach row [$block getRows] {
    if { [[$row getSite] getName] != $site_name } { continue }
    set bb [$row getBBox]
    if { [$bb xMin] <= $x && $x < [$bb xMax] && [lindex [$row getOrigin] 1] == $y } {
      return [$row getOrient]
    }
  }
  return "none"
}

foreach inst [$block getInsts] {
  if { [lsearch -exact $masters [[$inst getMaster] getName]] < 0 } { continue }
  set it [$inst findITerm $supply]
  set itnet "none"
  if { $it != "NULL" && [$it getNet] != "NULL" } { set itnet [[$it getNet] getName] }
  set npins 0
  set ncov 0
  set mterm [[$inst getMaster] findMTerm $supply]
  if { $mterm != "NULL" } {
    # master shapes to block coordinates (master ORIGIN 0 0; the four orientations of a CORE cell)
    set ibb [$inst getBBox]
    set bx [$ibb xMin]
    set by [$ibb yMin]
    set mw [[$inst getMaster] getWidth]
    set mh [[$inst getMaster] getHeight]
    set o [$inst getOrient]
    foreach mpin [$mterm getMPins] {
      foreach geo [$mpin getGeometry] {
        set lname [[$geo getTechLayer] getName]
        set x0 [$geo xMin]; set y0 [$geo yMin]; set x1 [$geo xMax]; set y1 [$geo yMax]
        switch -- $o {
          R0   { set r [list [expr {$bx + $x0}] [expr {$by + $y0}] [expr {$bx + $x1}] [expr {$by + $y1}]] }
          MX   { set r [list [expr {$bx + $x0}] [expr {$by + $mh - $y1}] [expr {$bx + $x1}] [expr {$by + $mh - $y0}]] }
          MY   { set r [list [expr {$bx + $mw - $x1}] [expr {$by + $y0}] [expr {$bx + $mw - $x0}] [expr {$by + $y1}]] }
          R180 { set r [list [expr {$bx + $mw - $x1}] [expr {$by + $mh - $y1}] [expr {$bx + $mw - $x0}] [expr {$by + $mh - $y0}]] }
          default { error "vddl_check: orientation $o not handled" }
        }
        lassign $r rx0 ry0 rx1 ry1
        incr npins
        set hit 0
        if { [dict exists $sw_rects $lname] } {
          foreach s [dict get $sw_rects $lname] {
            lassign $s sx0 sy0 sx1 sy1
            # on the stripe: the overlap spans the narrower of pin and stripe in both directions
            set ix [expr {min($sx1, $rx1) - max($sx0, $rx0)}]
            set iy [expr {min($sy1, $ry1) - max($sy0, $ry0)}]
            if { $ix > 0 && $iy > 0 && $ix >= min($sx1 - $sx0, $rx1 - $rx0) \
                 && $iy >= min($sy1 - $sy0, $ry1 - $ry0) } {
              set hit 1
              break
            }
          }
        }
        incr ncov $hit
      }
    }
  }
  set bb [$inst getBBox]
  set rowo [row_orient_at $block [[[$inst getMaster] getSite] getName] [$bb xMin] [$bb yMin]]
  puts "KULS inst [$inst getName] master [[$inst getMaster] getName] orient [$inst getOrient] row_orient $rowo iterm_net $itnet\
        pins $npins covered $ncov status [$inst getPlacementStatus]"
}

# low-domain input nets: every sink must be a shifter's data pin (no VDD-powered buffer on them)
if { [info exists ::env(KULS_LO_PORTS)] } {
  foreach bt [$block getBTerms] {
    if { ![string match $::env(KULS_LO_PORTS) [$bt getName]] } { continue }
    set n [$bt getNet]
    set sinks {}
    foreach it [$n getITerms] {
      lappend sinks "[[$it getInst] getName]/[[$it getMTerm] getName]:[[[$it getInst] getMaster] getName]"
    }
    puts "KULS lonet [$bt getName] net [$n getName] sinks [join $sinks ,]"
  }
}

set err [expr {[info exists ::env(KULS_ERR)] ? $::env(KULS_ERR) : "vddl_psm.rpt"}]
set ok 0
if { [catch { set ok [check_power_grid -net $supply -error_file $err] } msg] } {
  puts "KULS psm_error [string map {"\n" " "} $msg]"
  set ok 0
}
puts "KULS psm_connected [expr {$ok ? 1 : 0}]"
