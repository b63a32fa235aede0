# Liberty / Verilog / datasheet views and their checks (kuls/char/liberty_char.py, kuls/views/{liberty,verilog,
# datasheet}.py, kuls/signoff/{viewcheck,indep}.py).
#   make char       characterise (ngspice, mos_tt 27 C, VDD 1.2 V, VDDL 0.4 V, $(NUM_CORES) runs at a time) the
#                   extracted netlist $(BUILD)/<cell>/pex/<cell>.pex.spice (the schematic cells/<cell>/<cell>.spice
#                   if there is none) -> $(BUILD)/<cell>/char/typ/char.json + the Liberty file beside it
#   make views      from those results write the committed views: cells/<cell>/<cell>_typ_1p20V_0p40V_27C.lib,
#                   cells/<cell>/<cell>.v (from that Liberty), cells/<cell>/datasheet.md (Liberty + bench results
#                   $(BUILD)/results/bench_<cell>_<corner>.json + LEF size)
#   make viewcheck  characterise again into $(BUILD)/viewcheck/<cell>, compare with the committed Liberty
#                   (1 % / 0.5 ps), OpenSTA reads both without a Warning/Error line, Verilog regenerated == committed
#                   and its function == the netlist simulated in ngspice (kuls/signoff/vfunc.py)
#   make indep      independent hand-written bench (tests/indep/, kuls/signoff/indep.py) reads the committed Liberty
#                   as a tool does (declared units, thresholds, derate, templates), re-simulates every table's
#                   corners and inner point, the leakage states and the input_voltage_range ends, and compares in
#                   SI; limits against their rule, the range against reports/results/vmin_<cell>.json
#                   -> $(BUILD)/results/indep_<cell>.json (runs reused from $(BUILD)/indep/<cell>/runs/)
.PHONY: char views viewcheck indep

char:
	@for c in $(CELLS); do \
	  $(PY) -m kuls.char.liberty_char --cell $$c --jobs $(NUM_CORES) --out $(BUILD)/$$c/char/typ || exit 1; \
	done

views:
	@for c in $(CELLS); do \
	  test -f $(BUILD)/$$c/char/typ/char.json || { echo "views: $(BUILD)/$$c/char/typ/char.json missing (make char)" >&2; exit 1; }; \
	  $(PY) -m kuls.views.liberty --json $(BUILD)/$$c/char/typ/char.json --out-dir cells/$$c || exit 1; \
	  $(PY) -m kuls.views.verilog --lib cells/$$c/$${c}_typ_1p20V_0p40V_27C.lib --out cells/$$c/$$c.v || exit 1; \
	  $(PY) -m kuls.views.datasheet --cell $$c --results $(BUILD)/results --out cells/$$c/datasheet.md || exit 1; \
	done

viewcheck:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.viewcheck --cell $$c --jobs $(NUM_CORES) || rc=1; \
	done; exit $$rc

indep:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.indep --cell $$c --jobs $(NUM_CORES) || rc=1; \
	done; exit $$rc
