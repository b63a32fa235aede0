# KULS — standard cells for IHP SG13G2, level shifters first.
# `make library` builds every view of every cell; `make test` runs the sign-off and the tests (CI calls it).
SHELL        := /bin/bash
.SHELLFLAGS  := -eu -o pipefail -c
PDK_ROOT     ?= /opt/pdk
export PDK_ROOT
export PDK   := ihp-sg13g2
NUM_CORES    ?= 2
export NUM_CORES
BUILD        := build
CELLS        := kuls_tscwls_x1 kuls_tscwls_x2 kuls_wls_x1
CELL         ?= kuls_tscwls_x1
PY           := $(BUILD)/venv/bin/python
PYH          := $(BUILD)/venv-hdl21/bin/python
KPEX         := $(BUILD)/venv-kpex/bin/kpex
# one thread per tool run: the cores are shared
export OMP_NUM_THREADS := 1

.PHONY: all library test setup
all: library

include mk/*.mk
