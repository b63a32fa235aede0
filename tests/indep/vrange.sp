* KULS independent check, hand-written bench (tests/indep/vrange.sp): does the cell convert at both ends of the
* input_voltage_range the Liberty states? One copy of the cell per end, each with its own VDDL supply at that end
* and its own A source (0 <-> that VDDL, the Liberty's max_transition, one edge every $half_ns ns); X carries the
* Liberty's max_capacitance. The first rise/fall pair warms up; the second pair is judged: X must cross VDD/2
* within each half period and end it within 10 % of its rail.
.lib cornerMOSlv.lib $process
.include $netlist
.temp $temp
.option $options
VHI nvdd 0 $vdd
VGND nvss 0 0
$duts
.tran $tstep_ps $tstop_ns 0 $tmax_ps
$measures
.control
set num_threads=1
run
.endc
.end
