# Layout and its kit sign-off (kuls/rules, kuls/sticks, kuls/layout, kuls/signoff/{drc,lvs}.py).
#   make cells   GDS of every cell in CELLS: $(BUILD)/<cell>/<cell>.gds and <cell>_layout.json, remade when
#                cells/<cell>/sticks.py (and the other cells' sticks it loads), the sizes in cells/<cell>/<cell>.cdl,
#                the generator (kuls/layout, kuls/rules, kuls/sticks) or the kit rule files it reads are newer
#   make drc     kit DRC (run_drc.py, full deck incl. maximal rules, --no_density) of each cell alone and of its
#                abutment arrays (copies of itself, mirrored rows, kit cells on all sides):
#                $(BUILD)/results/drc_<cell>.json, drc_<cell>_arr_{stack,single}.json
#   make lvs     kit LVS (run_lvs.py --run_mode=deep) of each cell against cells/<cell>/<cell>.cdl:
#                $(BUILD)/results/lvs_<cell>.json
#   make lvs-magic  LVS through Magic extraction and Netgen (kit magicrc and netgen setup) of each cell against
#                cells/<cell>/<cell>.spice, every pin shape a rectangle: $(BUILD)/results/lvs_magic_<cell>.json
# Every target fails on the first violation / mismatch.
.PHONY: cells drc lvs lvs-magic

# the kit files kuls.rules reads (rule values, layers, layer map)
KIT_TECH   := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech
KIT_RULES  := $(wildcard $(addprefix $(KIT_TECH)/,drc/rule_decks/sg13g2_tech_default.json \
                drc/rule_decks/layers_def.drc drc/rule_decks/sg13g2_maximal.drc sg13g2.map))
# the kit's LVS deck files (kuls.signoff.ties runs them up to the device extraction)
KIT_LVS    := $(wildcard $(KIT_TECH)/lvs/rule_decks/*.lvs)
RULES_SRC  := $(wildcard kuls/rules/*.py)
LAYOUT_SRC := $(wildcard kuls/layout/*.py kuls/sticks/*.py) $(RULES_SRC) $(call inits)

cells: $(foreach c,$(CELLS),$(call gds,$c) $(call layout_js,$c))

define layout_rules
$(call gds,$1) $(call layout_js,$1) &: $(call sticks,$1) $(call reads,$(call sticks,$1)) $(call cdl,$1) \
    $(LAYOUT_SRC) $(KIT_RULES) | $(SETUP_MAIN)
	$(PY) -m kuls.layout.gen --cell $1 --out $(call gds,$1)
endef

drc: cells
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.drc --gds $(BUILD)/$$c/$$c.gds --top $$c --run-dir $(BUILD)/$$c/drc || rc=1; \
	  $(PY) -m kuls.layout.array --cell $$c --gds $(BUILD)/$$c/$$c.gds --out-dir $(BUILD)/$$c || rc=1; \
	  for a in stack single; do \
	    $(PY) -m kuls.signoff.drc --gds $(BUILD)/$$c/$${c}_arr_$$a.gds --top $${c}_arr_$$a \
	      --run-dir $(BUILD)/$$c/drc_arr_$$a || rc=1; \
	  done; \
	done; exit $$rc

lvs: cells
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.lvs --gds $(BUILD)/$$c/$$c.gds --cdl cells/$$c/$$c.cdl --top $$c \
	    --run-dir $(BUILD)/$$c/lvs || rc=1; \
	done; exit $$rc

# one Magic job at a time, each in its own run folder (Magic writes <cell>.ext into it)
lvs-magic: cells
	@rc=0; for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.lvs_magic --gds $(BUILD)/$$c/$$c.gds --spice cells/$$c/$$c.spice --top $$c \
	    --run-dir $(BUILD)/$$c/lvs_magic || rc=1; \
	done; exit $$rc

# damaged copies of $(CELL) for negative tests and benches (kuls/layout/damage.py), in $(BUILD)/$(CELL)/damaged/:
# spacing_m1 / spacing_poly (one spacing 0.005 under its rule), no_contact (MC5's drain contact removed),
# feedback_cut (VOB -> MC5 gate cut), feedback_cut_vss (the same, MC5's gate wired to VSS), inputs_swapped (the
# core inputs exchanged: MC2's gate VIN -> VINB, MC1's VINB -> VIN), node_cut (VZ's Metal2 run cut)
.PHONY: damaged
damaged: cells
	$(PY) -m kuls.layout.damage --cell $(CELL) --out-dir $(BUILD)/$(CELL)/damaged
