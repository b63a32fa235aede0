# LEF view and its checks (kuls/views/lef.py, kuls/signoff/{lefcheck,pinaccess,xor}.py).
# Input: the cell GDS $(BUILD)/<cell>/<cell>.gds written by `make cells`. Results: $(BUILD)/results/*.json.
# `lef` (the committed cells/<cell>/<cell>.lef) and the pin access result the report reads
# ($(BUILD)/results/pinaccess_<cell>.json, part of `make library`) are files; the checks are phony.
.PHONY: lef lefcheck pinaccess xor

# the writer's code and what it reads: the MACRO CLASS comes from the cell's family in the catalogue
LEF_SRC := kuls/views/lef.py $(RULES_SRC) kuls/flow/catalogue.py docs/catalogue.yaml $(call inits,views flow)

# write the committed LEF from the GDS (the SITE kuls_dh is declared at the head of the same file)
lef: $(foreach c,$(CELLS),$(call lef,$c))

define lef_rules
$(call lef,$1): $(call gds,$1) $(call cdl,$1) $(LEF_SRC) $(KIT_RULES) | $(SETUP_MAIN)
	$(PY) -m kuls.views.lef --gds $(call gds,$1) --cell $1 --out $$@ --cdl $(call cdl,$1)

$(call pinacc_js,$1): $(call lef,$1) kuls/signoff/pinaccess.py $(call inits,signoff) $(LEF_SRC) $(KIT_RULES) \
    | $(SETUP_MAIN)
	$(PY) -m kuls.signoff.pinaccess --lef $(call lef,$1) --cell $1 --openroad --json $$@
endef

# committed LEF == regenerated; every pin rectangle on its net's drawn metal; SIZE == PR boundary; and read
# independently (kuls/signoff/lefindep.py): DIRECTION/USE vs the CDL, PORT+OBS cover all drawn metal/vias, ANTENNA*
lefcheck:
	@for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.lefcheck --lef cells/$$c/$$c.lef --gds $(BUILD)/$$c/$$c.gds --cell $$c \
	    --cdl cells/$$c/$$c.cdl --json $(BUILD)/results/lefcheck_$$c.json || exit 1; \
	done

# >= 2 on-grid Metal2 access points per signal pin; OpenROAD's pin access must find the same on-grid points
pinaccess:
	@for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.pinaccess --lef cells/$$c/$$c.lef --cell $$c --openroad \
	    --json $(BUILD)/results/pinaccess_$$c.json || exit 1; \
	done

# not a kit cell: Activ/GatPoly/Metal1 XOR against every sg13g2_stdcell cell, four orientations
xor:
	@for c in $(CELLS); do \
	  $(PY) -m kuls.signoff.xor --gds $(BUILD)/$$c/$$c.gds --cell $$c --json $(BUILD)/results/xor_$$c.json || exit 1; \
	done
