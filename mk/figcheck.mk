# Every number printed in reports/*.md, cells/*/datasheet.md and docs/pending.yaml traced to the result file or
# view it comes from (kuls/signoff/figcheck.py: its own reading of the markdown, the JSON, LEF, Liberty and CDL;
# it never calls the writers). Reads the committed results and views, and the build results of `make bench`
# ($(BUILD)/results/bench_<cell>_<corner>.json, the decks in $(BUILD)/<cell>/char/bench_*) and `make pinaccess`
# ($(BUILD)/results/pinaccess_<cell>.json); reports/compare.md against reports/results/compare.json, the vmin files
# and the reference file it quotes -> $(BUILD)/results/figcheck.json; fails on any number that
# disagrees with its source beyond half a unit of its last printed digit, or that it cannot trace.
.PHONY: figcheck

figcheck:
	$(PY) -m kuls.signoff.figcheck --json $(BUILD)/results/figcheck.json
