# Block lsbus4: ORFS flow on ihp-sg13g2 + route/kit-DRC/kit-LVS/VDDL checks (kuls/block/run.py).
# Level shifter views (absolute or repository-relative paths; give all four or none):
#   make block KULS_LS_LEF=... KULS_LS_GDS=... KULS_LS_LIB=... KULS_LS_CDL=...
# none given: the real views (cells/kuls_tscwls_x1/*.lef/.lib/.cdl, build/kuls_tscwls_x1/*.gds) when all
# four exist, else the provisional stand-in regenerated under build/block/standin.
# Results: build/results/block_{spec,flow,corners,timing,route,drc,lvs,vddl}.json; run folder build/block/.
# corners: the Liberty files per corner, RC file and extraction the flow read (from its logs) against spec.yaml;
# timing: OpenSTA on the routed design (worst setup/hold slack, max slew/capacitance/fanout) against spec.yaml,
# and the record reports/results/block_lsbus4.json (commit it) that tests/test_block_signoff.py judges.
KULS_LS_LEF ?=
KULS_LS_GDS ?=
KULS_LS_LIB ?=
KULS_LS_CDL ?=
BLOCK_VIEW_ARGS = $(if $(KULS_LS_LEF),--lef $(KULS_LS_LEF)) $(if $(KULS_LS_GDS),--gds $(KULS_LS_GDS)) \
                  $(if $(KULS_LS_LIB),--lib $(KULS_LS_LIB)) $(if $(KULS_LS_CDL),--cdl $(KULS_LS_CDL))

.PHONY: block block-spec block-standin
block:
	$(PY) -m kuls.block.run all --num-cores $(NUM_CORES) $(BLOCK_VIEW_ARGS)

block-spec:
	$(PY) -m kuls.block.run spec $(BLOCK_VIEW_ARGS)

block-standin:
	$(PY) -m kuls.block.views standin --out $(BUILD)/block/standin
