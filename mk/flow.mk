# The two commands of the README, and the pending list.
.PHONY: library test release pending benchmark cases

# the main job: every view of every cell (kuls/flow/benchmark.py lists them too: `make -s print-LIBRARY_FILES`),
# each made when missing or older than what it is made from; `make -B library` rebuilds everything
LIBRARY_FILES = $(foreach c,$(CELLS),$(call views_of,$c))
library: setup $(LIBRARY_FILES)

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
# the committed short report of each cell (reports/<cell>.md): figures against targets (docs/targets.yaml on the
# committed results), sizes beside kit cells, bench figures, Monte Carlo, pin access; a row cell's: its size and
# area and its leakage beside the kit's fills
# Every file a report reads is a prerequisite (tests/test_make.py runs each writer and checks what it opened):
# the code it imports, the catalogue and targets, the kit's LEF, and each result file docs/targets.yaml names
# for its cell (target_files: the figures table prints them all, e.g. compare.json, the drive record)
KIT_LEF    := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
REPORT_SRC := kuls/flow/report.py kuls/flow/targets.py kuls/flow/catalogue.py kuls/char/row_char.py \
              kuls/char/liberty_char.py kuls/char/spice.py kuls/layout/taps.py kuls/layout/frame.py \
              $(PKG_INIT) docs/targets.yaml docs/catalogue.yaml $(wildcard $(KIT_LEF))
# the `file` of every target of docs/targets.yaml whose `cell` is $1, {cell} filled in (keys in any order), those
# that exist (a result not measured yet is printed as such; once made, it is newer than the report)
target_files = $(wildcard $(shell awk -v c='$1' 'function done() { if (cell == c && f != "") { gsub(/[{]cell[}]/, \
    cell, f); print f } cell = ""; f = "" } /^  - /{ done() } /^  (- |  )cell:/{ cell = $$NF } \
    /^  (- |  )file:/{ f = $$NF } END { done() }' docs/targets.yaml))

report: $(foreach c,$(CELLS),$(call report_md,$c))

define report_rules
$(call report_md,$1): $(call lef,$1) $(call bench_js,$1) $(call bench_rec,$1) $(call vmin_rec,$1) \
    $(call target_files,$1) $(wildcard $(REPORT_RESULTS)/mc_$1_*.json) $(call pinacc_js,$1) $(REPORT_SRC) \
    | $(SETUP_MAIN)
	$(PY) -m kuls.flow.report $1 --out $$@
endef

# a row cell's report: its size and area beside the kit's fills, its Liberty leakage beside theirs
define row_report_rules
$(call report_md,$1): $(call lef,$1) $(call lib,$1) $(wildcard $(KIT_LIB)) $(REPORT_SRC) $(ROW_DATASHEET_SRC) \
    | $(SETUP_MAIN)
	$(PY) -m kuls.flow.report $1 --out $$@
endef

# CI's cost per cell and per step (kuls/flow/benchmark.py: each CI step run for one cell at a time, then the steps
# that serve the whole library), against CI's 60-minute bound at NUM_CORES; reported, never asserted.
# BENCHMARK_ARGS: e.g. --cells kuls_wls_x1, --steps drc lvs, --library (also time each cell's library rebuild)
BENCHMARK_ARGS ?=
benchmark: setup
	$(PY) -m kuls.flow.benchmark --cores $(NUM_CORES) $(BENCHMARK_ARGS)

# the issues' cases (../shared/cases/<case>/run.sh, CASES_DIR): each must exit 0 (kuls/flow/cases.py); run from the
# project root on the built cells, a case that starts from a built library in a scratch copy after `make -t library`
CASES_DIR ?= ../shared/cases
cases: setup cells
	$(PY) -m kuls.flow.cases --dir $(CASES_DIR)
