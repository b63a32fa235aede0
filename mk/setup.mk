# Tool environments, all from PyPI by pinned version (requirements/*.txt).
# main: the kit's KLayout Python ($PYTHON_EXE: klayout, numpy, yaml) plus pytest
# hdl21: the cells' Hdl21 sources; kpex: klayout-pex, which needs Python 3.12
# Each environment has a stamp, $(BUILD)/setup/<venv>.ok, remade when its list is newer. Its recipe installs only
# when the environment lacks a pinned version (read from the installed metadata, offline): a checkout that moves
# a list's mtime, or `make -B`, reinstalls nothing. The views depend on the lists (a new pin rebuilds what that
# tool makes) and only order-only on the stamps.
PYTHON_EXE  ?= /opt/eda/bin/python3
PYTHON3     ?= python3
PYENV_ROOT  ?= /root/.pyenv
PY312       ?= $(PYENV_ROOT)/versions/3.12.1/bin/python
SETUP_MAIN  := $(BUILD)/setup/venv.ok
SETUP_HDL21 := $(BUILD)/setup/venv-hdl21.ok
SETUP_KPEX  := $(BUILD)/setup/venv-kpex.ok

setup: $(SETUP_MAIN) $(SETUP_HDL21) $(SETUP_KPEX)

# `python -c "$$PINS_OK" LIST` exits 0 when that python has every `name==version` of LIST installed
define PINS_OK
import sys, importlib.metadata as md
def have(name, version):
    try:
        return md.version(name) == version
    except md.PackageNotFoundError:
        return False
pins = [line.split()[0].split("==") for line in open(sys.argv[1]) if "==" in line and not line.startswith("-")]
sys.exit(0 if all(have(n, v) for n, v in pins) else 1)
endef
export PINS_OK

# $(call venv,DIR,LIST,CREATE,CHECK): DIR holds LIST (and passes CHECK), or CREATE makes it and pip installs LIST
define venv
@mkdir -p $(@D)
@if test -x $1/bin/python && $1/bin/python -c "$$PINS_OK" $2 && $4; then \
  echo "$1: every pin of $2 installed"; \
else \
  echo "$1: installing $2"; $3 $1 && $1/bin/pip install -q --disable-pip-version-check -r $2; \
fi
@touch $@
endef

$(SETUP_MAIN): requirements/main.txt
	$(call venv,$(BUILD)/venv,$<,$(PYTHON_EXE) -m venv --system-site-packages,$(PY) -c 'import klayout.db')

$(SETUP_HDL21): requirements/hdl21.txt
	$(call venv,$(BUILD)/venv-hdl21,$<,$(PYTHON3) -m venv,true)

$(SETUP_KPEX): requirements/kpex.txt
	$(call venv,$(BUILD)/venv-kpex,$<,$(PY312) -m venv,true)
