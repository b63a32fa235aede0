# Parasitic extraction and the paper's bench on the extracted netlist (kuls/signoff/pex.py, kuls/char/bench.py).
#   make pex    klayout-pex 2.5D ($(PEX_MODE)) of build/<cell>/<cell>.gds against cells/<cell>/<cell>.cdl
#               -> build/<cell>/pex/<cell>.pex.spice (+ pex_report.json); fails on missing devices/ports or LVS
#   make bench  paper bench (1 MHz, 0..VDDL 0.4 V, VDD 1.2 V, 100 fF) at $(BENCH_CORNERS), 27 C, on that netlist
#               -> build/results/bench_<cell>_<corner>.json and the committed copy reports/results/ (same
#               schema kuls.bench/1); fails if any corner fails the duty/swing/sense judge
#   make bench-check  the same runs (CI): fails if a figure differs from the committed copy by more than 0.1 %,
#               and never writes it
#   make vmin   lowest converting VDDL (kuls/char/vmin.py): bisection on [0.10, 0.60] V to 5 mV, then a spot
#               check every 25 mV above it, at tt 27 C, ss 27 C and the paper's worst corner (sf -25 C, VDDL
#               -10 %, VDD 1.32 V); cases in parallel, $(NUM_CORES) ngspice at a time
#               -> build/results/vmin_<cell>.json (every point) + committed reports/results/vmin_<cell>.json
#   make vmin-check  the same procedure again (CI): fails if a case's fresh figure differs from the committed
#               reports/results/vmin_<cell>.json by more than its resolution
#   make mc     local-mismatch Monte Carlo (kuls/char/mc.py) of the bench transient + static power, cases
#               $(MC_CASE) (tt_0p30: tt 27 C VDDL 0.30 V, 200 samples; sf_0p35: sf -25 C VDD 1.32 V VDDL
#               0.35 V x 0.9, 50 samples), $(MC_RUNS) samples each if set, seeds $(MC_SEED), $(MC_SEED)+1, ...
#               -> build/results/mc_<cell>_<case>.json (every sample) + committed reports/results/ summary
#   make mc-ci  CI gate: $(MC_CI_RUNS) samples of tt_0p30 from seed $(MC_CI_SEED); fails unless all convert
# CC: devices + caps. RC works too, but its milliohm resistors spoil ngspice's pA-level (static) currents.
PEX_MODE      ?= CC
BENCH_CORNERS ?= mos_tt mos_ss
MC_CASE       ?= tt_0p30 sf_0p35
MC_RUNS       ?=
MC_SEED       ?= 1
MC_CI_RUNS    ?= 20
MC_CI_SEED    ?= 1
REPORT_RESULTS := reports/results

.PHONY: pex bench bench-check mc mc-ci vmin vmin-check

pex:
	@rc=0; for c in $(CELLS); do \
	  KPEX=$(KPEX) $(PY) -m kuls.signoff.pex --cell $$c --mode $(PEX_MODE) \
	    --gds $(BUILD)/$$c/$$c.gds --cdl cells/$$c/$$c.cdl --out $(BUILD)/$$c/pex || rc=1; \
	done; exit $$rc

bench:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.char.bench --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex \
	    --corners $(BENCH_CORNERS) --build $(BUILD) --report $(REPORT_RESULTS) || rc=1; \
	done; exit $$rc

# CI's bench: the same runs, compared with the committed records (kuls.char.bench --check), which it never writes
bench-check:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.char.bench --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex \
	    --corners $(BENCH_CORNERS) --build $(BUILD) --check $(REPORT_RESULTS) || rc=1; \
	done; exit $$rc

mc:
	@for c in $(CELLS); do for k in $(MC_CASE); do \
	  $(PY) -m kuls.char.mc --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --case $$k \
	    $(if $(MC_RUNS),--runs $(MC_RUNS)) --seed $(MC_SEED) --jobs $(NUM_CORES) --build $(BUILD) \
	    --report $(REPORT_RESULTS) || exit 1; \
	done; done

mc-ci:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.char.mc --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --case tt_0p30 \
	    --runs $(MC_CI_RUNS) --seed $(MC_CI_SEED) --jobs $(NUM_CORES) --build $(BUILD) --gate || rc=1; \
	done; exit $$rc

vmin:
	@for c in $(CELLS); do \
	  $(PY) -m kuls.char.vmin --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex \
	    --jobs $(NUM_CORES) --build $(BUILD) --report $(REPORT_RESULTS) || exit 1; \
	done

vmin-check:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.char.vmin --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex \
	    --jobs $(NUM_CORES) --build $(BUILD) --check $(REPORT_RESULTS)/vmin_$$c.json || rc=1; \
	done; exit $$rc
