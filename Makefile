PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
YARDCELLS := env PYTHONPATH=src $(PY) -m yardcells
CELLS ?= ya_cinv2_x1 ya_acff_x1
CONFIG := signoff/yardcells.toml

.PHONY: all block layout update check test signoff bench hints schematic-compare sizing sweep rules template clean

all: $(VENV)/installed
	$(YARDCELLS) build $(CELLS)
	$(YARDCELLS) block

block: $(VENV)/installed
	$(YARDCELLS) block

layout: $(VENV)/installed
	$(YARDCELLS) layout $(CELLS)

update: $(VENV)/installed
	$(YARDCELLS) update $(CELLS)

test: all
	PYTHONPATH=src $(PY) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: all
	PYTHONPATH=src $(PY) -m pytest -q tests
	$(YARDCELLS) hints --check $(CELLS)
	$(YARDCELLS) budget
	$(YARDCELLS) budget router
	signoff run $(CONFIG)

bench: all
	$(YARDCELLS) bench $(CELLS)
	$(YARDCELLS) budget
	taskset -c 0,1 $(YARDCELLS) block --jobs 2

# the cases of tests/cases/stick whose unit tests route on a committed hint
HINTED := $(basename $(notdir $(wildcard tests/cases/stick/*.route)))

hints: $(VENV)/installed
	$(YARDCELLS) hints $(HINTED)

schematic-compare: $(VENV)/installed
	$(YARDCELLS) schematic-compare

sizing: $(VENV)/installed
	$(YARDCELLS) sizing ya_acff_x1
	$(YARDCELLS) sizing ya_bcdmr_acff_x1

sweep: $(VENV)/installed
	$(YARDCELLS) sizing ya_acff_x1 --sweep

rules template: $(VENV)/installed
	$(YARDCELLS) $@

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
