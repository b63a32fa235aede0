# STA of the routed block, set up exactly as the flow's finish step read it (kuls.block.run step timing).
# Inputs (environment): KULS_ODB, KULS_SDC, KULS_SPEF, KULS_RC (the files the flow sourced after its SDC: derate,
# RC),
# KULS_LIBS (a Tcl list of {corner file} pairs as the flow's log shows them; corner "" = no corners defined).
# Prints KULS lines (libraries, corners, ports) and OpenSTA's own reports, which kuls.block.readback parses.

set corners {}
foreach pair $::env(KULS_LIBS) {
  set c [lindex $pair 0]
  if { $c ne "" && [lsearch -exact $corners $c] < 0 } {
    lappend corners $c
  }
}
if { [llength $corners] > 0 } {
  define_corners {*}$corners
}
foreach pair $::env(KULS_LIBS) {
  lassign $pair c f
  if { $c ne "" } {
    read_liberty -corner $c $f
  } else {
    read_liberty $f
  }
}
read_db $::env(KULS_ODB)
read_sdc $::env(KULS_SDC)
# the finish step propagates the clocks after CTS (final_report.tcl)
set_propagated_clock [all_clocks]
foreach f $::env(KULS_RC) {
  source $f
}
read_spef $::env(KULS_SPEF)

foreach lib [get_libs *] {
  puts "KULS lib [get_name $lib] [get_property $lib filename]"
}
# OpenSTA 3 calls its corners scenes; sta::scenes returns their names
foreach c [sta::scenes] {
  puts "KULS corner $c"
}
foreach p [get_ports *] {
  puts "KULS port [get_full_name $p] [get_property $p direction]"
}

report_worst_slack -max -digits 6
report_worst_slack -min -digits 6

# the design-rule checks with the limits the flow read (the SDC's, or the Liberty's where tighter)
puts "KULS begin checks"
report_check_types -max_slew -max_capacitance -max_fanout -digits 6
puts "KULS end checks"
puts "KULS begin violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 6
puts "KULS end violators"

# census: with every limit below any real figure, OpenSTA lists each pin with its own slew, load capacitance
# and fanout; the largest of each is judged against spec.yaml's limit. (A fanout limit of 0 crashes
# OpenSTA's CheckFanouts: 0.5 is below every fanout of 1 or more.)
set_max_transition 1e-6 [current_design]
set_max_capacitance 1e-9 [current_design]
set_max_fanout 0.5 [current_design]
puts "KULS begin census"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 6
puts "KULS end census"
