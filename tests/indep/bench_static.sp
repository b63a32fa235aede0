* KULS independent re-simulation of the report's bench (tests/indep/bench_static.sp): static supply power.
* A rises at ${td_ns} ns (${edge_ns} ns edge), is held at VDDL for ${hold_ms} ms, falls (${edge_ns} ns) and is held at 0 for
* ${hold_ms} ms; X loaded with ${load_ff} fF. Each level's supply currents are averaged over the last ${avg_ms} ms of its hold
* (the cell's floating mirror nodes take milliseconds to settle); a second window ${early_ms} ms earlier shows the drift.
.lib cornerMOSlv.lib ${corner}
.include ${netlist}
.temp ${temp}
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18
VHI nvdd 0 ${vdd}
VLO nvddl 0 ${vddl}
VGND nvss 0 0
VIN nin 0 PWL(0 0 ${td_ns}n 0 ${t_hi_ns}n ${vddl} ${e1_ms}m ${vddl} ${e1f_ms}m 0 ${e2_ms}m 0)
XU ${ports} ${subckt}
CX nout 0 ${load_ff}f
.tran ${tstep_us}u ${e2_ms}m 0 ${tmax_us}u
.meas tran i_hi_a1 AVG i(VHI) FROM=${a1_from_ms}m TO=${e1_ms}m
.meas tran i_lo_a1 AVG i(VLO) FROM=${a1_from_ms}m TO=${e1_ms}m
.meas tran i_hi_a0 AVG i(VHI) FROM=${a0_from_ms}m TO=${e2_ms}m
.meas tran i_lo_a0 AVG i(VLO) FROM=${a0_from_ms}m TO=${e2_ms}m
.meas tran j_hi_a1 AVG i(VHI) FROM=${a1_early_from_ms}m TO=${a1_early_to_ms}m
.meas tran j_lo_a1 AVG i(VLO) FROM=${a1_early_from_ms}m TO=${a1_early_to_ms}m
.meas tran j_hi_a0 AVG i(VHI) FROM=${a0_early_from_ms}m TO=${a0_early_to_ms}m
.meas tran j_lo_a0 AVG i(VLO) FROM=${a0_early_from_ms}m TO=${a0_early_to_ms}m
.meas tran x_a1 AVG v(nout) FROM=${a1_from_ms}m TO=${e1_ms}m
.meas tran x_a0 AVG v(nout) FROM=${a0_from_ms}m TO=${e2_ms}m
.control
set num_threads=1
run
.endc
.end
