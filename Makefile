# adtally library build

PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin
CONFIG := signoff/adtally.toml
CELLS := $(shell sed -n 's/^\[\(adtally_[a-z0-9_]*\)\]$$/\1/p' cells/paths.toml)
KIT_CELLS := sg13g2_inv_1 sg13g2_dfrbp_1
SOURCES := pyproject.toml $(shell find src cells -name '*.py' -o -name '*.cdl' -o -name '*.toml')
WORKERS ?= $(shell nproc)
CLOCKED := adtally_dfrtn_1 adtally_tbit_1

.PHONY: all setup cells views extract clockslew lib compare test pending signoff study clean block \
	slice pins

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
views: cells lib
	cp build/lef/*.lef lef/
	cp build/doc/cell_paths.md doc/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Extract once per build; tests and benches simulate these netlists
extract: build/extracted/extract.stamp

build/extracted/extract.stamp: build/cells.stamp
	signoff extract $(CONFIG) $(CELLS) $(KIT_CELLS)
	touch $@

# Slowest CLK edges of each clocked cell up to 2.53 ns, the CLK max_transition of the Liberty
clockslew: $(CLOCKED:%=build/clock_slew/%.json)

build/clock_slew/%.json: build/extracted/extract.stamp src/adtally/characterize/clockslew.py
	$(BIN)/python -m adtally.characterize.clockslew --cell $* --out build/clock_slew --workers $(WORKERS)

# Clock-slew study to 20 ns, outside CI; the records in studies/clock_slew are committed
.PHONY: clockslew-study
clockslew-study: build/extracted/extract.stamp
	$(BIN)/python -m adtally.characterize.clockslew --study studies/clock_slew \
		--out build/clock_slew_study --workers $(WORKERS)

# Liberty at both corners, the kit cells at the datasheet points, the energy per count of
# the toggle bit and the kit flip-flop, and the specify blocks
lib: build/lib/lib.stamp

build/lib/lib.stamp: build/extracted/extract.stamp $(CLOCKED:%=build/clock_slew/%.json)
	$(BIN)/python -m adtally.characterize --out build/lib --workers $(WORKERS)
	$(BIN)/python -m adtally.characterize --kit --out build/kit --workers $(WORKERS)
	$(BIN)/python -m adtally.characterize.count --out build/count_energy --workers $(WORKERS)
	$(BIN)/python -m adtally.verilog --lib build/lib/adtally_tt_1p20V_25C.lib --out build/verilog
	touch $@

# Place and route the test block, then merge its GDS; each step prints its time
BLOCK := build/block
step = /usr/bin/time -f "block $(1): %e s wall, %U s user + %S s system CPU"

block: cells
	@$(BIN)/python -m adtally.kit rcx-rules >/dev/null
	PYTHON=$(BIN)/python sh block/route.sh adtally_block block/adtally_block.v $(BLOCK)
	$(call step,wires) sh -c 'openroad -exit -no_init -threads 1 block/wires.tcl >$(BLOCK)/wires.log 2>&1; \
		status=$$?; grep -E "^wires:|ERROR" $(BLOCK)/wires.log; exit $$status'
	$(BIN)/python -m adtally.wires

# Place and route the counter slice alone with the same scripts
slice: cells
	PYTHON=$(BIN)/python sh block/route.sh adtally_slice block/adtally_slice.v build/slice

# Own count of on-grid Via1 positions per pin, with OpenROAD's pin access beside it
pins: cells
	$(BIN)/adtally pins --openroad --out build/pin_access build/lef

compare: extract
	$(BIN)/python -m adtally.compare

test: extract lib
	$(BIN)/python -m pytest -v tests

# BiCMOS driver study, outside CI: driver table, bipolar pair alone, npn13G2 footprint
study: setup
	$(BIN)/python -m adtally.busstudy table --out build/busstudy --markdown doc/bicmos_driver_table.md
	$(BIN)/python -m adtally.busstudy bipolar --out build/busstudy
	$(BIN)/python -m adtally.busstudy npn

# One page per library cell into doc/datasheets; it reads the characteriser's Liberty files
# and the count-energy records
.PHONY: datasheets
datasheets: cells lib
	$(BIN)/python -m adtally.datasheet --out doc/datasheets

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

signoff: cells
	signoff run $(CONFIG)

clean:
	rm -rf build
