* KULS independent re-simulation of the report's bench (tests/indep/bench_switch.sp): the switching figures.
* A: PULSE 0 <-> VDDL, ${period_ns} ns period, ${edge_ns} ns linear edges, ${pw_ns} ns flat top (50 % duty at the
* 50 % points), first rise at ${td_ns} ns; ${nper} periods; X loaded with ${load_ff} fF; VDD ${vdd} V, VDDL ${vddl} V.
* Figures from the last period [${t0_ns}, ${t1_ns}] ns; the period before it is measured too (steady-state check).
* Supply charge: circuit-level integrators. F sources copy i(VHI) and i(VLO) into ideal capacitors that start at 0
* (.ic), so v(nqhi) * ${cq_hi_ff} fF and v(nqlo) * ${cq_lo_ff} fF are the charges the supplies have delivered; the simulator
* integrates them with the circuit (gear). `.meas INTEG` of the same currents is kept as a second reading.
.lib cornerMOSlv.lib ${corner}
.include ${netlist}
.temp ${temp}
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18
VHI nvdd 0 ${vdd}
VLO nvddl 0 ${vddl}
VGND nvss 0 0
VIN nin 0 PULSE(0 ${vddl} ${td_ns}n ${edge_ns}n ${edge_ns}n ${pw_ns}n ${period_ns}n)
XU ${ports} ${subckt}
CX nout 0 ${load_ff}f
FQHI nqhi 0 VHI 1
CQHI nqhi 0 ${cq_hi_ff}f
FQLO nqlo 0 VLO 1
CQLO nqlo 0 ${cq_lo_ff}f
.ic v(nqhi)=0 v(nqlo)=0
.tran ${tstep_ps}p ${tstop_ns}n 0 ${tmax_ps}p
* last period: delays by TRIG/TARG (printed to 7 digits of the delay itself), the first crossings after t0
.meas tran d_rise TRIG v(nin) VAL=${vin50} RISE=1 TD=${t0_ns}n TARG v(nout) VAL=${vout50} RISE=1 TD=${t0_ns}n
.meas tran d_fall TRIG v(nin) VAL=${vin50} FALL=1 TD=${t0_ns}n TARG v(nout) VAL=${vout50} FALL=1 TD=${t0_ns}n
* order checks (10 ps print resolution is enough): A and X crossing times
.meas tran ta_r WHEN v(nin)=${vin50} RISE=1 TD=${t0_ns}n
.meas tran ta_f WHEN v(nin)=${vin50} FALL=1 TD=${t0_ns}n
.meas tran tx_r WHEN v(nout)=${vout50} RISE=1 TD=${t0_ns}n
.meas tran tx_f WHEN v(nout)=${vout50} FALL=1 TD=${t0_ns}n
* duty window: one period from A's 50 % rise (${a50_ns} ns); X crossings in it counted, X high time measured
.meas tran tx_c1 WHEN v(nout)=${vout50} CROSS=1 TD=${a50_ns}n
.meas tran tx_c2 WHEN v(nout)=${vout50} CROSS=2 TD=${a50_ns}n
.meas tran tx_c3 WHEN v(nout)=${vout50} CROSS=3 TD=${a50_ns}n
.meas tran x_high_time TRIG v(nout) VAL=${vout50} RISE=1 TD=${a50_ns}n TARG v(nout) VAL=${vout50} FALL=1 TD=${a50_ns}n
* the period before (steady state)
.meas tran p_rise TRIG v(nin) VAL=${vin50} RISE=1 TD=${tp_ns}n TARG v(nout) VAL=${vout50} RISE=1 TD=${tp_ns}n
.meas tran p_fall TRIG v(nin) VAL=${vin50} FALL=1 TD=${tp_ns}n TARG v(nout) VAL=${vout50} FALL=1 TD=${tp_ns}n
* supply charge (integrator voltage) at the window edges: t0 A starts to rise, th A starts to fall, t1 period end;
* the differences are taken inside ngspice (PARAM, full precision) and printed
.meas tran qhi_t0 FIND v(nqhi) AT=${t0_ns}n
.meas tran qhi_th FIND v(nqhi) AT=${th_ns}n
.meas tran qhi_t1 FIND v(nqhi) AT=${t1_ns}n
.meas tran qlo_t0 FIND v(nqlo) AT=${t0_ns}n
.meas tran qlo_th FIND v(nqlo) AT=${th_ns}n
.meas tran qlo_t1 FIND v(nqlo) AT=${t1_ns}n
.meas tran dqhi_rise PARAM='qhi_th-qhi_t0'
.meas tran dqhi_fall PARAM='qhi_t1-qhi_th'
.meas tran dqlo_rise PARAM='qlo_th-qlo_t0'
.meas tran dqlo_fall PARAM='qlo_t1-qlo_th'
* second reading: ngspice's own integral of the supply currents over the same windows
.meas tran ihi_rise INTEG i(VHI) FROM=${t0_ns}n TO=${th_ns}n
.meas tran ihi_fall INTEG i(VHI) FROM=${th_ns}n TO=${t1_ns}n
.meas tran ilo_rise INTEG i(VLO) FROM=${t0_ns}n TO=${th_ns}n
.meas tran ilo_fall INTEG i(VLO) FROM=${th_ns}n TO=${t1_ns}n
* output levels at the end of each plateau (last ${plateau_ns} ns before A starts its next edge)
.meas tran x_hi MIN v(nout) FROM=${hi_from_ns}n TO=${th_ns}n
.meas tran x_lo MAX v(nout) FROM=${lo_from_ns}n TO=${t1_ns}n
.control
set num_threads=1
run
.endc
.end
