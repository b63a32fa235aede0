# LEF view and its checks (kuls/views/lef.py, kuls/signoff/{lefcheck,pinaccess,xor}.py).
# Input: the cell GDS $(BUILD)/<cell>/<cell>.gds written by `make cells`. Results: $(BUILD)/results/*.json.
.PHONY: lef lefcheck pinaccess xor

# write the committed LEF from the GDS (the SITE kuls_dh is declared at the head of the same file)
lef:
	@for c in $(CELLS); do \
	  test -f $(BUILD)/$$c/$$c.gds || { echo "lef: $(BUILD)/$$c/$$c.gds missing (make cells)" >&2; exit 1; }; \
	  $(PY) -m kuls.views.lef --gds $(BUILD)/$$c/$$c.gds --cell $$c --out cells/$$c/$$c.lef \
	    --cdl cells/$$c/$$c.cdl || exit 1; \
	done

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
