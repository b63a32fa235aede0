# The two commands of the README, and the pending list.
.PHONY: library test release pending benchmark

# the main job: every view of every cell, rebuilt from source
library: setup netlists cells lef pex bench char views pinaccess report

# sign-off and tests, each step timed; CI calls this
test: setup
	$(PY) -m kuls.flow.ci --cores $(NUM_CORES)

pending: setup
	$(PY) -m kuls.flow.pending

# no release while the pending list holds a row
release: setup
	$(PY) -m kuls.flow.pending --release

.PHONY: report
# the committed short report: sizes beside kit cells, bench figures, pin access
report: setup
	$(PY) -m kuls.flow.report $(CELL)

# speed of the library rebuild, step by step (reported, never asserted)
benchmark: setup
	$(PY) -m kuls.flow.benchmark --cores $(NUM_CORES)
