# Independent re-simulation of the report's bench figures (kuls/signoff/indep_bench.py, decks tests/indep/bench_*.sp).
#   make indep-bench   for each shifter (SHIFTERS): own ngspice bench on build/<cell>/pex/<cell>.pex.spice at mos_tt
#                      and mos_ss (parallel runs, one thread each, run folders build/indep_bench/<cell>/<corner>/),
#                      compared with build/results/bench_<cell>_<corner>.json and with the bench table of
#                      reports/<cell>.md -> build/results/indep_bench_<cell>.json; fails on any figure outside its
#                      tolerance
.PHONY: indep-bench

indep-bench:
	@rc=0; for c in $(SHIFTERS); do \
	  $(PY) -m kuls.signoff.indep_bench --cell $$c --jobs $(NUM_CORES) || rc=1; \
	done; exit $$rc
