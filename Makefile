VENV ?= .venv
# a fault's command runs make in a copy of the project, which must find this environment
export VENV := $(abspath $(VENV))
PYTHON := $(VENV)/bin/python
DESIGN ?= designs/ring3.toml
CONFIG ?= signoff/ring3.toml
# the block that DESIGN draws, which names its cell, limits, layout generator and sizing outputs
BLOCK := $(basename $(notdir $(DESIGN)))

# ring3 keeps the sizing files that its datasheet and tests read; another block has its own
ifeq ($(BLOCK),ring3)
SIZE_OUTPUTS := --out runs/sizing.csv --runs runs --boundary tests/cases/startup_boundary.csv
else
SIZE_OUTPUTS := --out runs/sizing_$(BLOCK).csv --runs runs/$(BLOCK)
endif

# the post scripts of the benches run as python3, so the environment's comes first
export PATH := $(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

.PHONY: all characterise characterise-vga predict size study study-check boundary-test netlist benches layout lef check-layout signoff \
	rival-signoff vga-signoff record-csring3 record-check-csring3 rival rival-study test pytest sweep crossings rival-linearity views xschem-views veriloga datasheet xschem-check model-check record record-check update-views \
	clean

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

# the VGA's pair, steering device and load at the VGA's own bias
characterise-vga: | $(PYTHON)
	$(PYTHON) -m sesringsizer characterise --design designs/vga.toml --limits signoff/vga.limits.toml --out runs/vga \
		--work build/characterise/vga

predict: | $(PYTHON)
	$(PYTHON) -m sesringsizer predict --design $(DESIGN) --devices runs/devices.csv --out runs/startup.csv

# the VGA's sizing reads ring3's extracted input, so ring3 is drawn first
size: | $(PYTHON)
	$(if $(filter vga,$(BLOCK)),$(MAKE) layout DESIGN=designs/ring3.toml)
	$(PYTHON) -m sesringsizer size --design $(DESIGN) --limits signoff/$(BLOCK).limits.toml $(SIZE_OUTPUTS) \
		--work build/sizing/$(BLOCK) --crossings signoff/ring3_crossings.toml

study: | $(PYTHON)
	$(PYTHON) -m sesringsizer study --design $(DESIGN) --out tests/cases/startup_boundary.csv --work build/study

study-check: | $(PYTHON)
	$(PYTHON) -m sesringsizer study --design $(DESIGN) --out build/study/startup_boundary.csv --work build/study \
		--against tests/cases/startup_boundary.csv

boundary-test: | $(PYTHON)
	$(PYTHON) -m pytest -q tests/test_boundary.py

# a ring writes its input span for the benches, the VGA its input common mode and control range
ifeq ($(BLOCK),vga)
BENCH_INCLUDE := benches/vga_bias.inc
else
BENCH_INCLUDE := benches/$(BLOCK)_span.inc
endif

netlist: | $(PYTHON)
	$(PYTHON) -m sesringsizer netlist --design $(DESIGN) --out cells/$(BLOCK).spice --span-out $(BENCH_INCLUDE)

# The committed decks are ring3's. Another block's are the same decks with ring3's name and span file
# replaced by its own, because signoff supplies a cell only where a deck names it.
benches:
	mkdir -p build/benches/$(BLOCK)
	cp benches/$(BLOCK)_span.inc build/benches/$(BLOCK)/
	for deck in benches/*.sp; do \
		sed -e 's/\<ring3_span\.inc\>/$(BLOCK)_span.inc/; s/\<ring3\>/$(BLOCK)/g' $$deck > build/benches/$(BLOCK)/$$(basename $$deck); \
	done

layout: | $(PYTHON)
	$(PYTHON) layout/$(BLOCK).py --design $(DESIGN) --out build/gds/$(BLOCK).gds

lef: layout
	$(PYTHON) layout/lef.py build/gds/ring3.gds --out build/lef/ring3.lef

check-layout: layout
	$(PYTHON) layout/check.py build/gds/$(BLOCK).gds --design $(DESIGN)

# the views are built from committed files before the sign-off, whose rebuilt check holds the committed copies to them
views: lef xschem-views veriloga datasheet

xschem-views: | $(PYTHON)
	$(PYTHON) -m sesringsizer xschem --design $(DESIGN) --out build/views/xschem

veriloga: | $(PYTHON)
	$(PYTHON) -m sesringsizer veriloga --out build/views/veriloga/ring3.va --osdi build/views/ring3.osdi

datasheet: | $(PYTHON)
	$(PYTHON) -m sesringsizer datasheet --design $(DESIGN) --out build/views/datasheet/ring3.md \
		--plot build/views/datasheet/ring3_tuning.png

# the commit of a run is written beside its folder, which signoff empties, for make record
COMMIT = mkdir -p build/signoff && ({ git rev-parse --short=7 HEAD && git status --porcelain | head -1; } 2>/dev/null || echo "no commit")

signoff: netlist layout views
	$(COMMIT) > build/signoff/$(basename $(notdir $(CONFIG))).commit
	signoff run $(CONFIG)

# the rival's whole sign-off, on its own netlist, layout and benches
rival-signoff:
	$(MAKE) netlist check-layout benches DESIGN=designs/csring3.toml
	$(COMMIT) > build/signoff/csring3.commit
	signoff run signoff/csring3.toml

# the VGA's sign-off on its schematic, with ring3's extracted netlist as the load
vga-signoff:
	$(MAKE) layout
	$(MAKE) netlist DESIGN=designs/vga.toml
	$(COMMIT) > build/signoff/vga.commit
	signoff run signoff/vga.toml

xschem-check: netlist | $(PYTHON)
	$(PYTHON) -m sesringsizer xschem-check --design $(DESIGN) --config $(CONFIG) --out build/xschem --jobs 2

# after a whole sign-off run
model-check: | $(PYTHON)
	$(PYTHON) -m sesringsizer model-check --run build/signoff/ring3 --osdi build/views/ring3.osdi

record-check: | $(PYTHON)
	$(PYTHON) -m sesringsizer record-check --run build/signoff/ring3 --record runs/signoff_ring3.csv

# after make signoff model-check crossings on a committed tree, then make views update-views
record: | $(PYTHON)
	$(PYTHON) -m sesringsizer record --run build/signoff/ring3 --crossings build/signoff/ring3_crossings \
		--model-check build/views/model_check.csv --out runs

# after make rival-signoff and make crossings
record-csring3: | $(PYTHON)
	$(PYTHON) -m sesringsizer record --block csring3 --run build/signoff/csring3 \
		--crossings build/signoff/csring3_crossings --out runs

record-check-csring3: | $(PYTHON)
	$(PYTHON) -m sesringsizer record-check --block csring3 --run build/signoff/csring3 --record runs/signoff_csring3.csv

rival: | $(PYTHON)
	$(PYTHON) -m sesringsizer rival --records runs --supply runs/supply_rival.csv --notes doc/rival_notes.md --out doc/rival.md

update-views: views
	mkdir -p lef veriloga xschem doc/datasheet
	cp build/lef/ring3.lef lef/ring3.lef
	cp build/views/veriloga/ring3.va veriloga/ring3.va
	cp build/views/xschem/ring3.sym build/views/xschem/tb_ring3.sch xschem/
	cp build/views/datasheet/ring3.md build/views/datasheet/ring3_tuning.png doc/datasheet/

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: study-check pytest check-layout signoff xschem-check model-check record-check rival-signoff record-check-csring3 \
	vga-signoff

# about ten minutes on two cores, outside CI
rival-study: | $(PYTHON)
	$(MAKE) netlist layout
	$(MAKE) netlist layout DESIGN=designs/csring3.toml
	signoff extract signoff/ring3.toml
	signoff extract signoff/csring3.toml
	$(COMMIT) > build/supply.commit
	$(PYTHON) -m sesringsizer rival-study --out runs/supply_rival.csv --work build/supply

# about ten minutes on four cores, outside CI
rival-linearity: | $(PYTHON)
	$(PYTHON) -m sesringsizer linearity --design designs/csring3.toml --out runs/linearity_csring3.csv \
		--work build/linearity

crossings: netlist layout
	$(COMMIT) > build/signoff/ring3_crossings.commit
	signoff run signoff/ring3_crossings.toml --only spec
	$(MAKE) netlist layout benches DESIGN=designs/csring3.toml
	$(COMMIT) > build/signoff/csring3_crossings.commit
	signoff run signoff/csring3_crossings.toml --only spec

sweep: netlist layout
	signoff sim $(CONFIG) tune --at points=31

clean:
	rm -rf build
