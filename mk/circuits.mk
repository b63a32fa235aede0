# Cell netlists from the Hdl21 sources (kuls/circuits/, cells/<cell>/<cell>.py).
# `make netlists` rewrites cells/<cell>/<cell>.cdl (M-style, KLayout LVS reference) and <cell>.spice
# (Hdl21 x-style, for ngspice) for every cell in CELLS; subckt ports A X VDD VDDL VSS.
# `make netlist-check` exports to $(BUILD)/circuit/export and fails if the committed files differ.
# `make sizing-bench` runs the paper's bench (mos_tt 27 C, VDDL 0.4 V) on the committed .spice.
.PHONY: netlists netlist-check sizing-bench

netlists:
	$(PYH) -m kuls.circuits.export $(CELLS)

netlist-check:
	$(PYH) -m kuls.circuits.export $(CELLS) --outdir $(BUILD)/circuit/export
	@for c in $(CELLS); do \
	  cmp cells/$$c/$$c.cdl $(BUILD)/circuit/export/$$c.cdl && \
	  cmp cells/$$c/$$c.spice $(BUILD)/circuit/export/$$c.spice || exit 1; \
	done; echo "netlists up to date"

sizing-bench:
	$(PY) -m kuls.char.bench --cell $(CELL) --netlist cells/$(CELL)/$(CELL).spice --kind schematic --corners mos_tt mos_ss
