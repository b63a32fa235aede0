# Parasitic extraction and the paper's bench on the extracted netlist (kuls/signoff/pex.py, kuls/char/bench.py).
#   make pex    klayout-pex 2.5D ($(PEX_MODE)) of build/<cell>/<cell>.gds against cells/<cell>/<cell>.cdl
#               -> build/<cell>/pex/<cell>.pex.spice (+ pex_report.json); fails on missing devices/ports or LVS
#   make bench  paper bench (1 MHz, 0..VDDL 0.4 V, VDD 1.2 V, 100 fF) at $(BENCH_CORNERS), 27 C, on that netlist
#               -> build/results/bench_<cell>_<corner>.json; fails if any corner fails the duty/swing/sense judge
#   make mc     Monte Carlo (kit mismatch models) of the bench delay, $(MC_RUNS) runs from seed $(MC_SEED)
#               -> build/results/mc_<cell>.json (not a gate)
#   make vmin   lowest converting VDDL at tt 27 C and at the paper's worst PVT corner (sf -25 C, VDDL -10 %,
#               VDD 1.32 V) -> build/results/vmin_<cell>.json (not a gate)
# CC: devices + caps. RC works too, but its milliohm resistors spoil ngspice's pA-level (static) currents.
PEX_MODE      ?= CC
BENCH_CORNERS ?= mos_tt mos_ss
MC_RUNS       ?= 20
MC_SEED       ?= 1

.PHONY: pex bench mc vmin

pex:
	@rc=0; for c in $(CELLS); do \
	  KPEX=$(KPEX) $(PY) -m kuls.signoff.pex --cell $$c --mode $(PEX_MODE) \
	    --gds $(BUILD)/$$c/$$c.gds --cdl cells/$$c/$$c.cdl --out $(BUILD)/$$c/pex || rc=1; \
	done; exit $$rc

bench:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.char.bench --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex \
	    --corners $(BENCH_CORNERS) --build $(BUILD) || rc=1; \
	done; exit $$rc

mc:
	@for c in $(CELLS); do \
	  $(PY) -m kuls.char.mc --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --runs $(MC_RUNS) \
	    --seed $(MC_SEED) --jobs $(NUM_CORES) --build $(BUILD); \
	done

vmin:
	@for c in $(CELLS); do \
	  $(PY) -m kuls.char.bench --cell $$c --netlist $(BUILD)/$$c/pex/$$c.pex.spice --kind pex --vmin \
	    --build $(BUILD); \
	done
