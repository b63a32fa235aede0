* KULS independent check, hand-written bench (tests/indep/leak.sp): static supply currents by a long transient.
* A is held at VDDL for $hold_us us, then falls (10 ns) and is held at 0 for $hold_us us. Each state's current is
* the mean over the last $avg_us us of its hold (the floating mirror nodes take ~100 us to settle).
.lib cornerMOSlv.lib $process
.include $netlist
.temp $temp
.option method=gear reltol=1e-4 abstol=1e-15
VHI nvdd 0 $vdd
VLO nvddl 0 $vddl
VGND nvss 0 0
VIN nin 0 PWL(0 0 10n 0 20n $vddl ${t_fall_us}u $vddl ${t_fall_end_us}u 0)
XU $ports $cell
.tran 20n ${tstop_us}u
.meas tran i_hi_a1 AVG i(VHI) FROM=${a1_from_us}u TO=${t_fall_us}u
.meas tran i_lo_a1 AVG i(VLO) FROM=${a1_from_us}u TO=${t_fall_us}u
.meas tran i_hi_a0 AVG i(VHI) FROM=${a0_from_us}u TO=${tstop_us}u
.meas tran i_lo_a0 AVG i(VLO) FROM=${a0_from_us}u TO=${tstop_us}u
.meas tran x_a1 FIND v(nout) AT=${t_fall_us}u
.meas tran x_a0 FIND v(nout) AT=${tstop_us}u
.control
set num_threads=1
run
.endc
.end
