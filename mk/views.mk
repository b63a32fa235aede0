# Liberty / Verilog / datasheet views and their checks (kuls/char/liberty_char.py, kuls/views/{liberty,verilog,
# datasheet}.py, kuls/signoff/{viewcheck,indep}.py).
#   make char       a shifter: characterise (ngspice, mos_tt 27 C, VDD 1.2 V, VDDL 0.4 V, $(NUM_CORES) runs at a time) the
#                   extracted netlist $(BUILD)/<cell>/pex/<cell>.pex.spice (the schematic cells/<cell>/<cell>.spice
#                   if there is none) -> $(BUILD)/<cell>/char/typ/char.json + the Liberty file beside it; reads the
#                   LEF (area) and the committed reports/results/vmin_<cell>.json (input_voltage_range);
#                   a row cell (kuls/char/row_char.py): its GDS extracted with the kit's LVS deck files
#                   (kuls.signoff.ties), the extraction's DC operating point in ngspice at the same corner
#                   (leakage per pg pin) and the LEF's area -> the same two files
#   make views      from those results write the committed views: cells/<cell>/<cell>_typ_1p20V_0p40V_27C.lib,
#                   cells/<cell>/<cell>.v (from that Liberty), cells/<cell>/datasheet.md (Liberty + bench results
#                   $(BUILD)/results/bench_<cell>_<corner>.json + LEF size)
#                   char and views are files, remade when what they read (or the code that writes them) is newer
#   make viewcheck  characterise again into $(BUILD)/viewcheck/<cell>, compare with the committed Liberty
#                   (1 % / 0.5 ps), OpenSTA reads both without a Warning/Error line, Verilog regenerated == committed
#                   and its function == the netlist simulated in ngspice (kuls/signoff/vfunc.py)
#   make indep      independent hand-written bench (tests/indep/, kuls/signoff/indep.py) reads the committed Liberty
#                   as a tool does (declared units, thresholds, derate, templates), re-simulates every table's
#                   corners and inner point, the leakage states and the input_voltage_range ends, and compares in
#                   SI; limits against their rule, the range against reports/results/vmin_<cell>.json
#                   -> $(BUILD)/results/indep_<cell>.json (runs reused from $(BUILD)/indep/<cell>/runs/)
.PHONY: char views viewcheck indep

CHAR_SRC      := kuls/char/liberty_char.py kuls/char/spice.py kuls/views/liberty.py $(call inits,char views) $(KIT_SPICE)
ROW_CHAR_SRC  := kuls/char/row_char.py kuls/char/liberty_char.py kuls/char/spice.py kuls/signoff/ties.py kuls/layout/taps.py kuls/views/liberty.py \
                 kuls/signoff/lvs.py kuls/signoff/ports.py $(call inits,char signoff layout views) $(KIT_SPICE) $(KIT_LVS)
LIBERTY_SRC   := kuls/views/liberty.py $(call inits,views)
VERILOG_SRC   := kuls/views/verilog.py $(LIBERTY_SRC)
# the kit's own fills, beside which a row cell's datasheet puts its area and leakage
KIT_LIB       := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# every file a datasheet reads (tests/test_make.py checks what the writer opened): its code, the catalogue
DATASHEET_SRC := kuls/views/datasheet.py kuls/views/liberty.py kuls/signoff/viewcheck.py kuls/layout/cdl.py \
                 kuls/char/liberty_char.py kuls/char/spice.py $(PKG_INIT) docs/catalogue.yaml $(CIRCUITS_SRC)
# a row cell's (and its report's, which reads the same kit fills): the tap policy, the kit's LEF reader
ROW_DATASHEET_SRC := $(DATASHEET_SRC) kuls/flow/catalogue.py kuls/layout/taps.py kuls/layout/frame.py \
                 kuls/views/lef.py

char: $(foreach c,$(CELLS),$(call char_js,$c) $(call char_lib,$c))

views: $(foreach c,$(CELLS),$(call lib,$c) $(call verilog,$c) $(call datasheet,$c))

define views_rules
$(call char_js,$1) $(call char_lib,$1) &: $(call pexnet,$1) $(call lef,$1) $(call vmin_rec,$1) $(CHAR_SRC) \
    | $(SETUP_MAIN)
	$(PY) -m kuls.char.liberty_char --cell $1 --jobs $(NUM_CORES) --out $(call char_dir,$1)

$(call lib,$1): $(call char_js,$1) $(LIBERTY_SRC) | $(SETUP_MAIN)
	$(PY) -m kuls.views.liberty --json $(call char_js,$1) --out-dir $$(@D)

$(call verilog,$1): $(call lib,$1) $(VERILOG_SRC) | $(SETUP_MAIN)
	$(PY) -m kuls.views.verilog --lib $(call lib,$1) --out $$@

$(call datasheet,$1): $(call lib,$1) $(call lef,$1) $(call cdl,$1) $(call bench_js,$1) $(DATASHEET_SRC) \
    | $(SETUP_MAIN)
	$(PY) -m kuls.views.datasheet --cell $1 --results $(BUILD)/results --out $$@
endef

define row_views_rules
$(call char_js,$1) $(call char_lib,$1) &: $(call gds,$1) $(call cdl,$1) $(call lef,$1) $(ROW_CHAR_SRC) | $(SETUP_MAIN)
	$(PY) -m kuls.char.row_char --cell $1 --gds $(call gds,$1) --out $(call char_dir,$1)

$(call lib,$1): $(call char_js,$1) $(LIBERTY_SRC) | $(SETUP_MAIN)
	$(PY) -m kuls.views.liberty --json $(call char_js,$1) --out-dir $$(@D)

$(call verilog,$1): $(call lib,$1) $(VERILOG_SRC) | $(SETUP_MAIN)
	$(PY) -m kuls.views.verilog --lib $(call lib,$1) --out $$@

$(call datasheet,$1): $(call lib,$1) $(call lef,$1) $(call cdl,$1) $(wildcard $(KIT_LEF) $(KIT_LIB)) $(ROW_DATASHEET_SRC) \
    | $(SETUP_MAIN)
	$(PY) -m kuls.views.datasheet --cell $1 --results $(BUILD)/results --out $$@
endef

viewcheck:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.viewcheck --cell $$c --jobs $(NUM_CORES) || rc=1; \
	done; exit $$rc

indep:
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.indep --cell $$c --jobs $(NUM_CORES) || rc=1; \
	done; exit $$rc
