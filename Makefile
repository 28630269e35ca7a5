PYTHON ?= python3
SIZES := design/ota/sizes.toml
CELLS := ota_input_pair ota_source_array ota
SOURCES := $(wildcard howsize/*.py howsize/layout/*.py)
TABLE_SOURCES := howsize/spice.py $(wildcard howsize/tables/*.py)
OTA_SOURCES := $(wildcard howsize/ota/*.py)
SCHEMATIC_SOURCES := $(wildcard howsize/schematic/*.py)
SPEC := specs/ota.toml
JOBS ?= $(shell nproc)

.PHONY: all gds netlist tables design-tables size agree resized-agreement schematic figures cace cace-typical datasheet build-datasheet unit test signoff lock clean

all: gds netlist

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SIZES) $(SOURCES)
	$(PYTHON) -m howsize layout $* --sizes $(SIZES) --out build/gds

netlist:
	$(PYTHON) -m howsize netlist --sizes $(SIZES) --out netlist

build/netlist: $(SIZES) $(SOURCES)
	$(PYTHON) -m howsize netlist --sizes $(SIZES) --out $@
	touch $@

tables: build/tables/made

# Build the tables on every core, then time a second build with -j 2 and remove it.
build/tables/made: $(TABLE_SOURCES)
	$(PYTHON) -m howsize tables -j $(JOBS) --out build/tables
	if [ "$(JOBS)" != 2 ]; then \
		$(PYTHON) -m howsize tables -j 2 --tables-only --out build/tables-j2 && rm -rf build/tables-j2; \
	fi
	touch $@

# developer's target: commit the reports of the last table build
design-tables: build/tables/made
	cp build/tables/report/*.md build/tables/report/*.png design/tables/

# developer's target: size the OTA and write its committed sizes, netlists and agreement report
size: tables
	$(PYTHON) -m howsize size $(SPEC) --out design/ota
	$(PYTHON) -m howsize netlist --sizes $(SIZES) --out netlist
	$(PYTHON) -m howsize agree $(SPEC) --report design/ota/agreement.md

# size again from scratch, for the committed views to be compared with
build/ota/sizes.toml: build/tables/made $(SPEC) $(OTA_SOURCES)
	$(PYTHON) -m howsize size $(SPEC) --out build/ota

# hold the committed predictions to ngspice
agree: tables
	$(PYTHON) -m howsize agree $(SPEC) --report build/ota/agreement.md --folder build/ota/agree

# Size again into build/resized and hold those sizes to ngspice. A planted fault runs this
# in a copy of the project, so it names no prerequisite that could rebuild the tables there.
resized-agreement:
	$(PYTHON) -m howsize size $(SPEC) --out build/resized
	$(PYTHON) -m howsize netlist --sizes build/resized/sizes.toml --out build/resized/netlist
	$(PYTHON) -m howsize agree $(SPEC) --sizes build/resized/sizes.toml --netlist build/resized/netlist/ota.spice \
		--report build/resized/agreement.md --folder build/resized/agree

# developer's target: write the committed schematics, symbol and testbenches
schematic:
	$(PYTHON) -m howsize schematic

# developer's target: run every bench on the schematic and write the committed figures
figures:
	$(PYTHON) -m howsize datasheet

# the same into build/, for the committed views to be compared with
build/xschem: $(SIZES) $(SCHEMATIC_SOURCES)
	$(PYTHON) -m howsize schematic --out build/xschem --benches build/benches --check-folder build/xschem-netlist
	touch $@

build/ota/schematic-figures.md: $(wildcard benches/*.spice) netlist/ota.spice signoff/ota.toml
	$(PYTHON) -m howsize datasheet --out $@

# run the OTA's CACE datasheet at the three corners, or only at tt as CI does
cace:
	$(PYTHON) -m howsize cace cace/ota.yaml --out build/cace -j $(JOBS)

cace-typical:
	$(PYTHON) -m howsize cace cace/ota.yaml --corner tt --out build/cace-tt -j $(JOBS)

# developer's target: write the OTA datasheet from the last sign-off run
datasheet:
	$(PYTHON) -m howsize datasheet --ota doc/datasheets/ota.md

# the same into build/, after CI's sign-off run, and the stretch rows held to the pending list
build-datasheet: signoff
	$(PYTHON) -m howsize stretch ota
	$(PYTHON) -m howsize datasheet --ota build/datasheets/ota.md

unit: tables
	$(PYTHON) -m pytest -q

signoff: gds build/netlist tables build/ota/sizes.toml agree build/xschem build/ota/schematic-figures.md
	signoff run signoff/ota.toml

test: tables unit agree cace-typical signoff build-datasheet

# developer's target: refresh the copies of the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
