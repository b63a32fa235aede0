# KULS — standard cells for IHP SG13G2, level shifters first.
# `make library` builds every view of every cell; `make test` runs the sign-off and the tests (CI calls it).
# The build targets (netlists cells lef pex bench char views report) are files with their true prerequisites: a
# second `make library` does nothing (`make -q library` exits 0), and a change to one cell's source rebuilds that
# cell's views only. The sign-off targets (drc lvs ... block) are phony: they run every time.
ifeq ($(filter grouped-target,$(.FEATURES)),)
$(error GNU make >= 4.3 is needed (grouped targets &:); this one is $(MAKE_VERSION))
endif
SHELL        := /bin/bash
.SHELLFLAGS  := -eu -o pipefail -c
MAKEFLAGS    += --no-builtin-rules
.SUFFIXES:
# a step that fails deletes the files it wrote, so that the next run does it again instead of taking a half-made
# or failed view for up to date (`git checkout` brings back a committed one)
.DELETE_ON_ERROR:
PDK_ROOT     ?= /opt/pdk
export PDK_ROOT
export PDK   := ihp-sg13g2
NUM_CORES    ?= 2
export NUM_CORES
BUILD        := build
CELLS        := kuls_tscwls_x1 kuls_tscwls_x2 kuls_wls_x1 kuls_tap kuls_fill_x1 kuls_fill_x2
CELL         ?= kuls_tscwls_x1
# the row cells (tap, fills: no device, no signal pin) and the level shifters, of whatever CELLS holds: the steps
# that simulate a shifter's A -> X (pex, bench, vmin, Monte Carlo, drive, compare, indep-bench, and its NLDM
# characterisation) run on SHIFTERS only; a row cell's Liberty comes from its extraction's DC operating point
ROW_CELLS     = $(filter kuls_tap kuls_fill_x%,$(CELLS))
SHIFTERS      = $(filter-out $(ROW_CELLS),$(CELLS))
PY           := $(BUILD)/venv/bin/python
PYH          := $(BUILD)/venv-hdl21/bin/python
KPEX         := $(BUILD)/venv-kpex/bin/kpex
BENCH_CORNERS ?= mos_tt mos_ss
REPORT_RESULTS := reports/results
# one thread per tool run: the cores are shared
export OMP_NUM_THREADS := 1

# the package __init__ files a writer imports through ($1: its subpackages), which its code lists with it; all of them
inits      = kuls/__init__.py $(foreach p,$1,kuls/$p/__init__.py)
PKG_INIT   := $(wildcard kuls/__init__.py kuls/*/__init__.py)
# the kit's ngspice set-up, models and compiled device models: every simulation reads them
KIT_NGSPICE := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice
KIT_SPICE  := $(wildcard $(KIT_NGSPICE)/.spiceinit $(KIT_NGSPICE)/models/*.lib $(KIT_NGSPICE)/osdi/*.osdi)

# ---- the files of one cell ($1 = cell name); every mk/*.mk names them through these
src_py     = cells/$1/$1.py
sticks     = cells/$1/sticks.py
cdl        = cells/$1/$1.cdl
spice      = cells/$1/$1.spice
gds        = $(BUILD)/$1/$1.gds
layout_js  = $(BUILD)/$1/$1_layout.json
lef        = cells/$1/$1.lef
pexnet     = $(BUILD)/$1/pex/$1.pex.spice
bench_js   = $(foreach k,$(BENCH_CORNERS),$(BUILD)/results/bench_$1_$k.json)
bench_rec  = $(foreach k,$(BENCH_CORNERS),$(REPORT_RESULTS)/bench_$1_$k.json)
vmin_rec   = $(REPORT_RESULTS)/vmin_$1.json
char_dir   = $(BUILD)/$1/char/typ
# the Liberty's name is kuls.views.liberty.library_name(cell, kuls.char.liberty_char.CORNER) (tests/test_make.py)
LIB_CORNER := typ_1p20V_0p40V_27C
char_js    = $(call char_dir,$1)/char.json
char_lib   = $(call char_dir,$1)/$1_$(LIB_CORNER).lib
lib        = cells/$1/$1_$(LIB_CORNER).lib
verilog    = cells/$1/$1.v
datasheet  = cells/$1/datasheet.md
pinacc_js  = $(BUILD)/results/pinaccess_$1.json
report_md  = reports/$1.md
# the files another cell's source loads, from the paths it names ("<cell>" / "<file>" or "<cell>/<file>") and
# theirs in turn: kuls_tscwls_x2's .py and sticks.py load kuls_tscwls_x1's, so x2's views depend on those too
reads1     = $(filter-out $1,$(wildcard $(shell sed -nE \
               's|.*"(kuls_[a-z0-9_]+)"[[:space:]]*/[[:space:]]*"([A-Za-z0-9_.]+)".*|cells/\1/\2|p; \
                s|.*"(kuls_[a-z0-9_]+)/([A-Za-z0-9_.]+)".*|cells/\1/\2|p' $1 2>/dev/null)))
reads      = $(sort $(foreach f,$(call reads1,$1),$f $(call reads1,$f)))
# every file `make library` makes for one cell (a row cell: no extraction, no bench)
views_of   = $(call cdl,$1) $(call spice,$1) $(call gds,$1) $(call layout_js,$1) $(call lef,$1) \
             $(if $(filter $1,$(ROW_CELLS)),,$(call pexnet,$1) $(call bench_js,$1) $(call bench_rec,$1)) \
             $(call char_js,$1) $(call char_lib,$1) $(call lib,$1) \
             $(call verilog,$1) $(call datasheet,$1) $(call pinacc_js,$1) $(call report_md,$1)
# for scripts and tests: `make -s print-VAR`
print-%:
	@:$(info $($*))

.PHONY: all library test setup
all: library

include mk/*.mk

# the per-cell rules each mk/*.mk defines (define <x>_rules ... endef): the common ones for every cell of CELLS,
# the shifters' and the row cells' own for theirs
CELL_RULES     := netlist_rules layout_rules lef_rules
SHIFTER_RULES  := pex_rules views_rules report_rules
ROW_CELL_RULES := row_views_rules row_report_rules
$(foreach c,$(CELLS),$(foreach r,$(CELL_RULES),$(eval $(call $r,$c))))
$(foreach c,$(SHIFTERS),$(foreach r,$(SHIFTER_RULES),$(eval $(call $r,$c))))
$(foreach c,$(ROW_CELLS),$(foreach r,$(ROW_CELL_RULES),$(eval $(call $r,$c))))
