PYTHON ?= python3
SIZES := design/ota/sizes.toml
CELLS := ota_input_pair ota_source_array
SOURCES := $(wildcard howsize/*.py howsize/layout/*.py)

.PHONY: all gds netlist unit test signoff lock clean

all: gds netlist

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SIZES) $(SOURCES)
	$(PYTHON) -m howsize layout $* --sizes $(SIZES) --out build/gds

netlist:
	$(PYTHON) -m howsize netlist --sizes $(SIZES) --out netlist

build/netlist: $(SIZES) $(SOURCES)
	$(PYTHON) -m howsize netlist --sizes $(SIZES) --out $@
	touch $@

unit:
	$(PYTHON) -m pytest -q

signoff: gds build/netlist
	signoff run signoff/ota.toml

test: unit signoff

# developer's target: refresh the copies of the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
