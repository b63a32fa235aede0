* KULS independent check, hand-written bench (tests/indep/arc.sp): the table points of A -> X at one load.
* A is a piecewise-linear wave 0 <-> VDDL with one edge every $half_ns ns (the characterisation's 1 MHz). The first
* rise/fall pair only warms the cell up (its floating nodes start from an operating point that the switching cell
* never returns to); every later pair is one table point: its ramps are the Liberty's input transition read through
* the Liberty's slew thresholds and derate. X is loaded with $load_ff fF.
* Measured by ngspice itself (.meas): per edge the delay, the output transition, the charge of each supply and of
* the A source over the edge's half period, and X at the end of it.
.lib cornerMOSlv.lib $process
.include $netlist
.temp $temp
.option $options
VHI nvdd 0 $vdd
VLO nvddl 0 $vddl
VGND nvss 0 0
VIN nin 0 PWL($pwl)
XU $ports $cell
CX nout 0 ${load_ff}f
.tran $tstep_ps $tstop_ns 0 $tmax_ps
$measures
.control
set num_threads=1
run
.endc
.end
