# Drive strength of each xN cell (N >= 2) against its x1 (kuls/char/drive.py): the paper's bench at mos_tt,
# VDDL 0.4 V on both extracted netlists, the xN into N x 100 fF, the x1 into 100 fF.
#   make drive        -> committed reports/results/drive_<cell>.json (ratio of the delays; target <= 1)
#   make drive-check  the same runs (CI): fails if a figure differs from the committed one by more than 0.1 %
DRIVE_CELLS := $(filter-out %_x1,$(SHIFTERS))
.PHONY: drive drive-check
drive:
	@for c in $(DRIVE_CELLS); do $(PY) -m kuls.char.drive --cell $$c || exit 1; done

drive-check:
	@rc=0; for c in $(DRIVE_CELLS); do $(PY) -m kuls.char.drive --cell $$c --check || rc=1; done; exit $$rc
