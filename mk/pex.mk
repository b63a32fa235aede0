# Parasitic extraction and the paper's bench on the extracted netlist (kuls/signoff/pex.py, kuls/char/bench.py),
# of the level shifters (SHIFTERS: a row cell has no A -> X to simulate).
#   make pex    klayout-pex 2.5D ($(PEX_MODE)) of build/<cell>/<cell>.gds against cells/<cell>/<cell>.cdl
#               -> build/<cell>/pex/<cell>.pex.spice (+ pex_report.json); fails on missing devices/ports or LVS
#               (a file target: remade when the GDS, the CDL, kuls/signoff/pex.py or the pinned kpex is newer)
#   make capcheck  each shifter's extracted netlist against Magic's extraction of its GDS (ext2spice, every
#               capacitor): every net's capacitance and the total within [0.55, 1.10] x Magic's
#   make bench  paper bench (1 MHz, 0..VDDL 0.4 V, VDD 1.2 V, 100 fF) at $(BENCH_CORNERS), 27 C, on that netlist
#               -> build/results/bench_<cell>_<corner>.json and the committed copy reports/results/ (same
#               schema kuls.bench/1); fails if any corner fails the duty/swing/sense judge (files: remade when
#               the extracted netlist or the bench is newer)
#   make bench-check  the same runs (CI): fails if a figure differs from the committed copy by more than 0.1 %,
#               and never writes it
#   make vmin   lowest converting VDDL (kuls/char/vmin.py): bisection on [0.10, 0.60] V to 5 mV, then a spot
#               check every 25 mV above it, at tt 27 C, ss 27 C and the paper's worst corner (sf -25 C, VDDL
#               -10 %, VDD 1.32 V); cases in parallel, $(NUM_CORES) ngspice at a time
#               -> build/results/vmin_<cell>.json (every point) + committed reports/results/vmin_<cell>.json
#               (phony: a measurement, re-run on demand and gated by vmin-check; `make char` reads the committed
#               record as an input and measures it only when a cell has none yet)
#   make vmin-check  CI's gate (kuls.char.vmin --verify): per case, the two points that pin the committed figure
#               of reports/results/vmin_<cell>.json to within its resolution (F + 5 mV converts, F - 10 mV does
#               not) and every spot point above it; `kuls.char.vmin --check FILE` re-runs the whole procedure
#   make mc     local-mismatch Monte Carlo (kuls/char/mc.py) of the bench transient + static power, cases
#               $(MC_CASE) (tt_0p30: tt 27 C VDDL 0.30 V, 200 samples; sf_0p35: sf -25 C VDD 1.32 V VDDL
#               0.35 V x 0.9, 50 samples), $(MC_RUNS) samples each if set, seeds $(MC_SEED), $(MC_SEED)+1, ...
#               -> build/results/mc_<cell>_<case>.json (every sample) + committed reports/results/ summary
#   make mc-ci  CI gate: $(MC_CI_RUNS) samples of tt_0p30 from seed $(MC_CI_SEED) for the central cell,
#               $(MC_CI_RUNS_OTHER) for each other shifter; fails unless all convert
# CC: devices + caps. RC works too, but its milliohm resistors spoil ngspice's pA-level (static) currents.
PEX_MODE      ?= CC
MC_CASE       ?= tt_0p30 sf_0p35
MC_RUNS       ?=
MC_SEED       ?= 1
MC_CI_RUNS    ?= 20
MC_CI_RUNS_OTHER ?= 8
CENTRAL_CELL  := kuls_tscwls_x1
MC_CI_SEED    ?= 1

.PHONY: pex capcheck bench bench-check mc mc-ci vmin vmin-check

BENCH_SRC := kuls/char/bench.py kuls/char/spice.py $(call inits,char) $(KIT_SPICE)

pex: $(foreach c,$(SHIFTERS),$(call pexnet,$c))

bench: $(foreach c,$(SHIFTERS),$(call bench_js,$c) $(call bench_rec,$c))

# the vmin record is a committed input of the Liberty (its input_voltage_range): measured here only when a cell
# has none, from the extracted netlist; `make vmin` re-measures it
define pex_rules
$(call pexnet,$1): $(call gds,$1) $(call cdl,$1) kuls/signoff/pex.py $(call inits,signoff) requirements/kpex.txt \
    | $(SETUP_MAIN) $(SETUP_KPEX)
	KPEX=$(KPEX) $(PY) -m kuls.signoff.pex --cell $1 --mode $(PEX_MODE) --gds $(call gds,$1) --cdl $(call cdl,$1) \
	  --out $$(@D)

$(call bench_js,$1) $(call bench_rec,$1) &: $(call pexnet,$1) $(BENCH_SRC) | $(SETUP_MAIN)
	$(PY) -m kuls.char.bench --cell $1 --netlist $(call pexnet,$1) --kind pex --corners $(BENCH_CORNERS) \
	  --build $(BUILD) --report $(REPORT_RESULTS)

$(call vmin_rec,$1): $(if $(wildcard $(call vmin_rec,$1)),,$(call pexnet,$1) kuls/char/vmin.py $(BENCH_SRC)) \
    | $(SETUP_MAIN)
	$(PY) -m kuls.char.vmin --cell $1 --netlist $(call pexnet,$1) --kind pex --jobs $(NUM_CORES) --build $(BUILD) \
	  --report $(REPORT_RESULTS)
endef

# the extracted netlist's capacitance, net by net and in total, against Magic's extraction of the same GDS
# (kuls/signoff/capcheck.py: nets paired by their devices; kpex within 0.55..1.10 x Magic's)
capcheck: $(foreach c,$(SHIFTERS),$(call pexnet,$c))
	@rc=0; for c in $(SHIFTERS); do \
	  $(PY) -m kuls.signoff.capcheck --cell $$c || rc=1; \
	done; exit $$rc

# CI's bench: the same runs, compared with the committed records (kuls.char.bench --check), which it never writes
bench-check:
	@rc=0; for c in $(SHIFTERS); do \
	  $(PY) -m kuls.char.bench --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex \
	    --corners $(BENCH_CORNERS) --build $(BUILD) --check $(REPORT_RESULTS) || rc=1; \
	done; exit $$rc

mc:
	@for c in $(SHIFTERS); do for k in $(MC_CASE); do \
	  $(PY) -m kuls.char.mc --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --case $$k \
	    $(if $(MC_RUNS),--runs $(MC_RUNS)) --seed $(MC_SEED) --jobs $(NUM_CORES) --build $(BUILD) \
	    --report $(REPORT_RESULTS) || exit 1; \
	done; done

# the central cell's CI Monte Carlo is the brief's (about 20 samples); the other shifters' a smaller sanity gate
mc-ci:
	@rc=0; for c in $(SHIFTERS); do \
	  runs=$(MC_CI_RUNS_OTHER); [ "$$c" = "$(CENTRAL_CELL)" ] && runs=$(MC_CI_RUNS); \
	  $(PY) -m kuls.char.mc --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --case tt_0p30 \
	    --runs $$runs --seed $(MC_CI_SEED) --jobs $(NUM_CORES) --build $(BUILD) --gate || rc=1; \
	done; exit $$rc

vmin:
	@for c in $(SHIFTERS); do \
	  $(PY) -m kuls.char.vmin --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex \
	    --jobs $(NUM_CORES) --build $(BUILD) --report $(REPORT_RESULTS) || exit 1; \
	done

vmin-check:
	@rc=0; for c in $(SHIFTERS); do \
	  $(PY) -m kuls.char.vmin --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex \
	    --jobs $(NUM_CORES) --build $(BUILD) --verify $(REPORT_RESULTS)/vmin_$$c.json || rc=1; \
	done; exit $$rc
