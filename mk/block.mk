# Block lsbus4: ORFS flow on ihp-sg13g2 + placement read-back/route/kit-DRC/kit-LVS/VDDL checks (kuls/block/run.py).
# The level shifters are the cells of block/lsbus4/spec.yaml `cells` (config.mk KULS_CELLS), each read from its
# own views: cells/<cell>/<cell>.lef, build/<cell>/<cell>.gds (make cells), cells/<cell>/<cell>_typ_1p20V_0p40V_27C.lib,
# cells/<cell>/<cell>.cdl. A missing file fails `make block`, naming it (no stand-in).
# Results: build/results/block_{spec,flow,corners,placement,timing,route,drc,lvs,vddl,record}.json; run folder
# build/block/. corners: the Liberty files per corner (each cell's in typ), RC file and extraction the flow read
# (from its logs) against spec.yaml; placement: instance -> master -> orientation read back from the routed
# DEF, ODB and merged GDS against spec.yaml shifters; timing: OpenSTA on the routed design against spec.yaml;
# record: reports/results/block_lsbus4.json (commit it), which tests/test_block_signoff.py judges.
.PHONY: block block-spec block-views

block:
	$(PY) -m kuls.block.run all --num-cores $(NUM_CORES)

block-spec:
	$(PY) -m kuls.block.run spec

# each cell's view paths, or the missing files
block-views:
	$(PY) -m kuls.block.views check
