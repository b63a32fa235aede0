* KULS independent check, hand-written bench (tests/indep/arc.sp): one NLDM table point of A -> X.
* A: a PULSE 0 <-> VDDL at 1 MHz (the characterisation's 500 ns between edges); its linear edges last
* $t_edge_ns ns (0-100 %), i.e. $slew_ns ns between 20 % and 80 %. X is loaded with $load_ff fF.
* Second period measured with .meas (trapezoid-free: method gear, fixed 5 ps step, tight tolerances).
.lib cornerMOSlv.lib $process
.include $netlist
.temp $temp
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
VHI nvdd 0 $vdd
VLO nvddl 0 $vddl
VGND nvss 0 0
VIN nin 0 PULSE(0 $vddl ${td_ns}n ${t_edge_ns}n ${t_edge_ns}n ${pw_ns}n 1000n)
XU $ports $cell
CX nout 0 ${load_ff}f
.tran 5p ${tstop_ns}n
.meas tran d_rise TRIG v(nin) VAL=$vin50 RISE=2 TARG v(nout) VAL=$vout50 RISE=2
.meas tran d_fall TRIG v(nin) VAL=$vin50 FALL=2 TARG v(nout) VAL=$vout50 FALL=2
.meas tran t_rise TRIG v(nout) VAL=$vout20 RISE=2 TARG v(nout) VAL=$vout80 RISE=2
.meas tran t_fall TRIG v(nout) VAL=$vout80 FALL=2 TARG v(nout) VAL=$vout20 FALL=2
.meas tran q_hi_rise INTEG i(VHI) FROM=${w1_ns}n TO=${w2_ns}n
.meas tran q_hi_fall INTEG i(VHI) FROM=${w2_ns}n TO=${w3_ns}n
.meas tran q_lo_rise INTEG i(VLO) FROM=${w1_ns}n TO=${w2_ns}n
.meas tran q_lo_fall INTEG i(VLO) FROM=${w2_ns}n TO=${w3_ns}n
.meas tran q_in_rise INTEG i(VIN) FROM=${w1_ns}n TO=${w2_ns}n
.meas tran q_in_fall INTEG i(VIN) FROM=${w2_ns}n TO=${w3_ns}n
.meas tran x_after_a_rise FIND v(nout) AT=${w2_ns}n
.meas tran x_after_a_fall FIND v(nout) AT=${w3_ns}n
.control
set num_threads=1
run
.endc
.end
