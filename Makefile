PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
YARDCELLS := PYTHONPATH=src $(PY) -m yardcells
CELLS ?= ya_cinv2_x1
CONFIG := signoff/yardcells.toml

.PHONY: all layout update check test signoff bench rules template clean

all: $(VENV)/installed
	$(YARDCELLS) build $(CELLS)

layout: $(VENV)/installed
	$(YARDCELLS) layout $(CELLS)

update: all
	$(YARDCELLS) update $(CELLS)

test: $(VENV)/installed
	PYTHONPATH=src $(PY) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: all
	PYTHONPATH=src $(PY) -m pytest -q tests
	signoff run $(CONFIG)

bench: $(VENV)/installed
	$(YARDCELLS) bench $(CELLS)

rules template: $(VENV)/installed
	$(YARDCELLS) $@

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
