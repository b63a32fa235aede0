# The two commands of the README, and the pending list.
.PHONY: library test release pending benchmark

# the main job: every view of every cell, rebuilt from source
library: setup netlists cells lef pex bench char views pinaccess report

# sign-off and tests, each step timed; CI calls this
test: setup
	$(PY) -m kuls.flow.ci --cores $(NUM_CORES)

# the one pending list: regenerate docs/pending.yaml (commit it) from docs/catalogue.yaml (every cell, view,
# corner, damage kind and block use the library owes), docs/targets.yaml and the committed results
# (reports/results/*.json, cells/*/*.lef), and print it
pending: setup
	$(PY) -m kuls.flow.pending

# no release while the pending list holds a row, or while docs/pending.yaml is not its regeneration (a deleted
# or edited row); writes nothing. The second line is the independent reading (kuls/signoff/figcheck.py): it
# refuses a list shorter than the catalogue and the results say, even when the generator itself drops rows.
release: setup
	$(PY) -m kuls.flow.pending --release
	$(PY) -m kuls.signoff.figcheck --only pending

.PHONY: report
# the committed short report: sizes beside kit cells, bench figures, pin access
report: setup
	$(PY) -m kuls.flow.report $(CELL)

# speed of the library rebuild, step by step (reported, never asserted)
benchmark: setup
	$(PY) -m kuls.flow.benchmark --cores $(NUM_CORES)
