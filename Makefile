VENV ?= .venv
# a fault's command runs make in a copy of the project, which must find this environment
export VENV := $(abspath $(VENV))
PYTHON := $(VENV)/bin/python
DESIGN ?= designs/ring3.toml
CONFIG ?= signoff/ring3.toml

# the post scripts of the benches run as python3, so the environment's comes first
export PATH := $(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

.PHONY: all characterise predict size study study-check boundary-test netlist layout check-layout signoff test pytest sweep crossings clean

# each step reads the files of the one before, so the chain runs in order even under -j
all:
	$(MAKE) characterise
	$(MAKE) predict
	$(MAKE) size
	$(MAKE) signoff

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) --version
	$(PYTHON) -m pip install --quiet -e .
	touch $(PYTHON)

characterise: | $(PYTHON)
	$(PYTHON) -m sesringsizer characterise --design $(DESIGN) --out runs --work build/characterise

predict: | $(PYTHON)
	$(PYTHON) -m sesringsizer predict --design $(DESIGN) --devices runs/devices.csv --out runs/startup.csv

size: | $(PYTHON)
	$(PYTHON) -m sesringsizer size --design $(DESIGN) --out runs/sizing.csv --runs runs \
		--boundary tests/cases/startup_boundary.csv --work build/sizing --crossings signoff/ring3_crossings.toml

study: | $(PYTHON)
	$(PYTHON) -m sesringsizer study --design $(DESIGN) --out tests/cases/startup_boundary.csv --work build/study

study-check: | $(PYTHON)
	$(PYTHON) -m sesringsizer study --design $(DESIGN) --out build/study/startup_boundary.csv --work build/study \
		--against tests/cases/startup_boundary.csv

boundary-test: | $(PYTHON)
	$(PYTHON) -m pytest -q tests/test_boundary.py

netlist: | $(PYTHON)
	$(PYTHON) -m sesringsizer netlist --design $(DESIGN) --out cells/ring3.spice --span-out benches/ring3_span.inc

layout: | $(PYTHON)
	$(PYTHON) layout/ring3.py --design $(DESIGN) --out build/gds/ring3.gds

check-layout: layout
	$(PYTHON) layout/check.py build/gds/ring3.gds

signoff: netlist layout
	signoff run $(CONFIG)

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: study-check pytest check-layout signoff

crossings: netlist layout
	signoff run signoff/ring3_crossings.toml --only spec

sweep: netlist layout
	signoff sim $(CONFIG) tune --at points=31

clean:
	rm -rf build
