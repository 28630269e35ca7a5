PYTHON ?= python3
SIZES := design/ota/sizes.toml
CELLS := ota_input_pair ota_source_array
SOURCES := $(wildcard howsize/*.py howsize/layout/*.py)
TABLE_SOURCES := howsize/spice.py $(wildcard howsize/tables/*.py)
JOBS ?= $(shell nproc)

.PHONY: all gds netlist tables design-tables unit test signoff lock clean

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

unit: tables
	$(PYTHON) -m pytest -q

signoff: gds build/netlist tables
	signoff run signoff/ota.toml

test: tables unit signoff

# developer's target: refresh the copies of the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
