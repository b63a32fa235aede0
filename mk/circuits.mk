# Cell netlists from the Hdl21 sources (kuls/circuits/, cells/<cell>/<cell>.py).
# `make netlists` writes cells/<cell>/<cell>.cdl (M-style, KLayout LVS reference) and <cell>.spice (Hdl21 x-style,
# for ngspice) for every cell in CELLS whose source is newer (its <cell>.py, the other cells' files it loads, the
# kuls.circuits package, the pinned Hdl21); subckt ports A X VDD VDDL VSS.
# `make netlist-check` exports to $(BUILD)/circuit/export and fails if the committed files differ.
# `make sizing-bench` runs the paper's bench (mos_tt 27 C, VDDL 0.4 V) on the committed .spice.
# `make sizing` runs the seeded sizing search of $(CELL) on its schematic (cells/$(CELL)/search.yaml: space,
# counts, seed) -> build/sizing/$(CELL)/search.json, the committed summary reports/results/sizing_$(CELL).json
# and the committed reports/sizing_$(CELL).md written from it; a design step, not a CI one (about 15 min at 5
# parallel runs). `make sizing-report` rewrites the report from the committed summary alone.
.PHONY: netlists netlist-check sizing-bench sizing sizing-report

CIRCUITS_SRC := $(wildcard kuls/circuits/*.py) $(call inits)

netlists: $(foreach c,$(CELLS),$(call cdl,$c) $(call spice,$c))

define netlist_rules
$(call cdl,$1) $(call spice,$1) &: $(call src_py,$1) $(call reads,$(call src_py,$1)) $(CIRCUITS_SRC) \
    requirements/hdl21.txt | $(SETUP_HDL21)
	$(PYH) -m kuls.circuits.export $1 --outdir $$(@D)
endef

netlist-check:
	$(PYH) -m kuls.circuits.export $(CELLS) --outdir $(BUILD)/circuit/export
	@for c in $(CELLS); do \
	  cmp cells/$$c/$$c.cdl $(BUILD)/circuit/export/$$c.cdl && \
	  cmp cells/$$c/$$c.spice $(BUILD)/circuit/export/$$c.spice || exit 1; \
	done; echo "netlists up to date"

sizing-bench:
	$(PY) -m kuls.char.bench --cell $(CELL) --netlist cells/$(CELL)/$(CELL).spice --kind schematic --corners mos_tt mos_ss

sizing:
	$(PY) -m kuls.char.sizing --cell $(CELL) --jobs $(NUM_CORES)

sizing-report:
	$(PY) -m kuls.char.sizing --cell $(CELL) --from-json reports/results/sizing_$(CELL).json
