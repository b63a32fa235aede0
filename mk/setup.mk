# Tool environments, all from PyPI by pinned version (requirements/*.txt).
# main: the kit's KLayout Python ($PYTHON_EXE: klayout, numpy, yaml) plus pytest
# hdl21: the cells' Hdl21 sources; kpex: klayout-pex, which needs Python 3.12
PYTHON_EXE  ?= /opt/eda/bin/python3
PYENV_ROOT  ?= /root/.pyenv
PY312       ?= $(PYENV_ROOT)/versions/3.12.1/bin/python

setup: $(BUILD)/venv/.done $(BUILD)/venv-hdl21/.done $(BUILD)/venv-kpex/.done

$(BUILD)/venv/.done: requirements/main.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(BUILD)/venv
	$(BUILD)/venv/bin/pip install -q --disable-pip-version-check -r $<
	touch $@

$(BUILD)/venv-hdl21/.done: requirements/hdl21.txt
	python3 -m venv $(BUILD)/venv-hdl21
	$(BUILD)/venv-hdl21/bin/pip install -q --disable-pip-version-check -r $<
	touch $@

$(BUILD)/venv-kpex/.done: requirements/kpex.txt
	$(PY312) -m venv $(BUILD)/venv-kpex
	$(BUILD)/venv-kpex/bin/pip install -q --disable-pip-version-check -r $<
	touch $@
