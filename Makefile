# adtally library build

PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin
CONFIG := signoff/adtally.toml
CELLS := $(shell sed -n 's/^\[\(adtally_[a-z0-9_]*\)\]$$/\1/p' cells/paths.toml)
KIT_CELLS := sg13g2_inv_1
SOURCES := pyproject.toml $(shell find src cells -name '*.py' -o -name '*.cdl' -o -name '*.toml')

.PHONY: all setup cells views extract clockslew compare test pending signoff study clean

all: cells

setup: $(BIN)/adtally

$(BIN)/adtally: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(BIN)/pip install --quiet -e ".[test]"
	touch $@

# Draw every recorded cell with its LEF into build/
cells: build/cells.stamp

build/cells.stamp: $(SOURCES) | setup
	$(BIN)/adtally build
	touch $@

# Copy the built views over the committed ones
views: cells
	cp build/lef/*.lef lef/
	cp build/doc/cell_paths.md doc/

# Extract once per build; tests and benches simulate these netlists
extract: build/extracted/extract.stamp

build/extracted/extract.stamp: build/cells.stamp
	signoff extract $(CONFIG) $(CELLS) $(KIT_CELLS)
	touch $@

# Clock-slew limit of the flip-flop, which the tests and the sign-off bench follow
clockslew: build/clock_slew/adtally_dfrtn_1.json

build/clock_slew/adtally_dfrtn_1.json: build/extracted/extract.stamp src/adtally/characterize/clockslew.py
	$(BIN)/python -m adtally.characterize.clockslew --out build/clock_slew

compare: extract
	$(BIN)/python -m adtally.compare

test: extract clockslew
	$(BIN)/python -m pytest -v tests

# BiCMOS driver study, outside CI: driver table, bipolar pair alone, npn13G2 footprint
study: setup
	$(BIN)/python -m adtally.busstudy table --out build/busstudy --markdown doc/bicmos_driver_table.md
	$(BIN)/python -m adtally.busstudy bipolar --out build/busstudy
	$(BIN)/python -m adtally.busstudy npn

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

signoff: cells
	signoff run $(CONFIG)

clean:
	rm -rf build
