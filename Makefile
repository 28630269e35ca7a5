BASE_PYTHON ?= python3
PYTHON ?= .venv/bin/python
SIZES := design/ota/sizes.toml
CELLS := ota_input_pair ota_source_array ota
SOURCES := $(wildcard howsize/*.py howsize/layout/*.py howsize/netlist/*.py) howsize/ota/circuit.py
TABLE_SOURCES := $(wildcard howsize/tables/*.py)
OTA_SOURCES := $(wildcard howsize/ota/*.py)
SCHEMATIC_SOURCES := $(wildcard howsize/schematic/*.py)
SPEC := specs/ota.toml
FILTER_SPEC := specs/shelf_filter.toml
PICTURES := doc/datasheets/pictures
FILTER_SOURCES := $(wildcard howsize/filter/*.py)
JOBS ?= $(shell nproc)

# the project's environment, unless PYTHON names another
ENVIRONMENT := $(if $(filter .venv/bin/python,$(PYTHON)),.venv/installed)

.PHONY: all venv gds check-layout lef crossings reference netlist tables design-tables size agree predicted-agreement filter-size filter-agree family family-check cmrr-check schematic figures cace cace-typical datasheet build-datasheet unit test signoff lock clean

all: gds netlist

venv: .venv/installed

# Create the environment. A python3 without ensurepip (Debian without python3-venv) leaves
# a venv without pip behind, so a failed run removes its python link to be made again.
.venv/bin/python:
	$(BASE_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "howsize needs Python 3.11 or later, set BASE_PYTHON")'
	$(BASE_PYTHON) -m venv .venv || { rm -f $@; exit 1; }

# Install the pinned packages and the project. CACE imports tkinter, which Debian ships
# apart from Python, so its absence stops the install before CACE fails in make test.
.venv/installed: requirements.txt pyproject.toml | .venv/bin/python
	.venv/bin/python -c 'import tkinter' 2>/dev/null || { echo "CACE needs tkinter, on Debian the python3-tk package"; exit 1; }
	.venv/bin/python -m pip install -r requirements.txt -e '.[test]'
	touch $@

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SIZES) $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m howsize layout $* --sizes $(SIZES) --out build/gds

# check every drawn layout's guard rings, output shield, LU.b and wide-metal space
check-layout: gds | $(ENVIRONMENT)
	status=0; for cell in $(CELLS); do \
		$(PYTHON) -m howsize check-layout build/gds/$$cell.gds --sizes $(SIZES) --report build/check-layout/$$cell.md || status=1; \
	done; exit $$status

# the committed LEF abstracts, and fresh ones for the sign-off run to hold them to
lef: gds | $(ENVIRONMENT)
	for cell in $(CELLS); do $(PYTHON) -m howsize lef build/gds/$$cell.gds --out lef/$$cell.lef || exit 1; done

build/lef/%.lef: build/gds/%.gds $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m howsize lef $< --out $@

netlist: | $(ENVIRONMENT)
	$(PYTHON) -m howsize netlist --sizes $(SIZES) --out netlist

build/netlist: $(SIZES) $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m howsize netlist --sizes $(SIZES) --out $@
	touch $@

tables: build/tables/made

# Build the tables on every core, then time a second build with -j 2 and remove it.
build/tables/made: $(TABLE_SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m howsize tables -j $(JOBS) --out build/tables
	if [ "$(JOBS)" != 2 ]; then \
		$(PYTHON) -m howsize tables -j 2 --tables-only --out build/tables-j2 && rm -rf build/tables-j2; \
	fi
	touch $@

# developer's target: commit the reports of the last table build
design-tables: build/tables/made
	cp build/tables/report/*.md build/tables/report/*.png design/tables/

# developer's target: size the OTA and write its committed sizes, netlists and agreement report
size: tables | $(ENVIRONMENT)
	$(PYTHON) -m howsize size $(SPEC) --out design/ota
	$(PYTHON) -m howsize netlist --sizes $(SIZES) --out netlist
	$(PYTHON) -m howsize agree $(SPEC) --report design/ota/agreement.md

# size again from scratch, for the committed views to be compared with
build/ota/sizes.toml: build/tables/made $(SPEC) $(OTA_SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m howsize size $(SPEC) --out build/ota

# hold the committed predictions to ngspice
agree: tables | $(ENVIRONMENT)
	$(PYTHON) -m howsize agree $(SPEC) --report build/ota/agreement.md --folder build/ota/agree

# Predict the committed sizes again from the tables and hold that to ngspice. A planted fault runs
# this in a copy of the project, so it names no prerequisite that could rebuild the tables there.
predicted-agreement: | $(ENVIRONMENT)
	$(PYTHON) -m howsize agree $(SPEC) --predict --report build/predicted/agreement.md --folder build/predicted/agree

# developer's target: size the shelf filter's passives around the committed OTA and write its committed views
filter-size: tables | $(ENVIRONMENT)
	$(PYTHON) -m howsize size $(FILTER_SPEC) --out design/shelf_filter --netlist netlist/shelf_filter.spice --folder build/shelf_filter-runs
	$(PYTHON) -m howsize agree-filter --report design/shelf_filter/agreement.md --folder build/shelf_filter-agree

# size the filter again from scratch, for the committed views to be compared with
build/shelf_filter/sizes.toml: $(FILTER_SPEC) $(FILTER_SOURCES) netlist/ota.spice design/ota/sizes.toml | $(ENVIRONMENT)
	$(PYTHON) -m howsize size $(FILTER_SPEC) --out build/shelf_filter --netlist build/shelf_filter-netlist/shelf_filter.spice --folder build/shelf_filter-runs

# hold the committed filter predictions to ngspice
filter-agree: | $(ENVIRONMENT)
	$(PYTHON) -m howsize agree-filter --report build/shelf_filter/agreement.md --folder build/shelf_filter-agree

# developer's target: size and simulate every variant of the sizer family and write its page
family: tables | $(ENVIRONMENT)
	$(PYTHON) -m howsize family --out build/family --page doc/sizer_family.md

# the two variants that CI checks, one that sizes and one that is refused
family-check: tables | $(ENVIRONMENT)
	$(PYTHON) -m howsize family --ci --out build/family-check --page build/family-check/sizer_family.md

# developer's target: hold the cmrr bench to the follower's CMRR at tt
cmrr-check: | $(ENVIRONMENT)
	$(PYTHON) -m howsize cmrr-check --corner tt --folder build/cmrr-check

# developer's target: write the committed schematics, symbol and testbenches, and the datasheet's two pictures
schematic: | $(ENVIRONMENT)
	$(PYTHON) -m howsize schematic --spec $(SPEC) --svg build/xschem-svg
	mkdir -p $(PICTURES)
	cp build/xschem-svg/ota.svg build/xschem-svg/benches/loop.svg $(PICTURES)

# developer's target: run the OTA's benches at the crossings of the specification's ranges and write doc/crossings.md
crossings: gds | $(ENVIRONMENT)
	$(PYTHON) -m howsize crossings

# developer's target: write the reference op-amp's netlist and run the OTA's benches on it at the three corners
reference: | $(ENVIRONMENT)
	$(PYTHON) -m howsize.study.reference netlist
	$(PYTHON) -m howsize.study.reference run

# developer's target: run every bench on the schematic and write the committed figures
figures: | $(ENVIRONMENT)
	$(PYTHON) -m howsize datasheet

# the same into build/, for the committed views to be compared with
build/xschem: $(SIZES) $(SPEC) $(SCHEMATIC_SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m howsize schematic --spec $(SPEC) --out build/xschem --benches build/benches --check-folder build/xschem-netlist --svg build/xschem-svg
	touch $@

build/ota/schematic-figures.md: $(wildcard benches/*.spice) netlist/ota.spice signoff/ota.toml | $(ENVIRONMENT)
	$(PYTHON) -m howsize datasheet --out $@

# run the OTA's CACE datasheet at the three corners, or only at tt as CI does
cace: | $(ENVIRONMENT)
	$(PYTHON) -m howsize cace cace/ota.yaml --out build/cace -j $(JOBS)

cace-typical: | $(ENVIRONMENT)
	$(PYTHON) -m howsize cace cace/ota.yaml --corner tt --out build/cace-tt -j $(JOBS)

# developer's target: write the OTA datasheet from the last sign-off run
datasheet: check-layout | $(ENVIRONMENT)
	$(PYTHON) -m howsize datasheet --ota doc/datasheets/ota.md

# the same into build/, after CI's sign-off run, and the stretch rows held to the pending list
build-datasheet: signoff check-layout | $(ENVIRONMENT)
	$(PYTHON) -m howsize stretch ota
	$(PYTHON) -m howsize datasheet --ota build/datasheets/ota.md

unit: tables | $(ENVIRONMENT)
	$(PYTHON) -m pytest -q

signoff: gds $(CELLS:%=build/lef/%.lef) build/netlist tables build/ota/sizes.toml agree build/shelf_filter/sizes.toml filter-agree build/xschem build/ota/schematic-figures.md
	signoff run signoff/ota.toml

test: tables unit check-layout agree family-check cace-typical signoff build-datasheet

# developer's target: refresh the copies of the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
