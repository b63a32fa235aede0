# PRE_FLOORPLAN_TCL of block lsbus4: runs right after the floorplan step loads the synthesised netlist, before
# its repair_timing. Each planned shifter (KULS_LS_PLAN, instance:master:orientation) must be of its planned
# master, and is marked dont_touch for the floorplan step's repair_timing (the one step that does not
# set_dont_use DONT_USE_CELLS): otherwise the resizer may swap one shifter kind for another of the same function
# (a failing-setup run turned u_ls2 kuls_wls_x1 into kuls_tscwls_x1) and the block would no longer use the kinds
# it is meant to prove. floorplan.tcl (POST_FLOORPLAN_TCL) checks the masters again and releases the mark:
# global_connect skips dont_touch instances, which would leave their VDD/VDDL/VSS pins unconnected.
set block [ord::get_db_block]
foreach entry $::env(KULS_LS_PLAN) {
  lassign [split $entry :] name master orient
  set inst [$block findInst $name]
  if { $inst == "NULL" } { error "lsbus4: instance $name not found after synthesis" }
  if { [[$inst getMaster] getName] != $master } {
    error "lsbus4: $name is [[$inst getMaster] getName] after synthesis, planned $master"
  }
  $inst setDoNotTouch 1
  puts "lsbus4: $name ($master) dont_touch"
}
