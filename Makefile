# OPTRA library build
PYTHON := .venv/bin/python
VENV := .venv/.installed
export PYTHONPATH := $(CURDIR)

.PHONY: all layout views unit test venv clean tools pin-access char datasheets budget
TOOLS = signoff klayout magic netgen ngspice openroad iverilog

all: layout

# Create the virtual environment whenever it is missing or older than pyproject.toml
$(VENV): pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)

layout: $(VENV)
	@start=$$(date +%s) && $(PYTHON) -m optra layout && echo "stage layout: $$(( $$(date +%s) - start )) s"

# Extract, simulate both corners and write build/lib and build/verilog
char: layout
	@start=$$(date +%s) && $(PYTHON) -m optra char && echo "stage characterisation: $$(( $$(date +%s) - start )) s"

# Datasheets from the committed Liberty files
datasheets: $(VENV)
	@start=$$(date +%s) && $(PYTHON) -m optra views --out build/datasheets && echo "stage datasheets: $$(( $$(date +%s) - start )) s"

# Time step study, run counts and a characterisation on two cores
budget: layout
	$(PYTHON) -m optra budget

# Copy the views just built over the committed ones, then write the datasheets from them
views: layout
	cp build/lef/*.lef lef/
	cp build/layout/digests.txt layout/digests.txt
	if [ -d build/lib ]; then mkdir -p lib verilog && cp build/lib/*.lib lib/ && cp build/verilog/*.v verilog/; fi
	$(PYTHON) -m optra views --out doc/datasheets

# OpenROAD pin access on three copies of every cell, on the block's track grid
pin-access: layout
	@mkdir -p build/block
	@start=$$(date +%s) && $(PYTHON) block/make_tracks.py > build/block/make_tracks.tcl \
	&& CELL_LEFS="$$(ls build/lef/*.lef)" TRACKS=build/block/make_tracks.tcl \
	   openroad -no_init -exit block/pin_access.tcl > build/block/pin_access.log 2>&1 \
	|| { tail -n 20 build/block/pin_access.log; exit 1; }; \
	grep -E '^access|^pin access' build/block/pin_access.log; \
	echo "stage pin access: $$(( $$(date +%s) - start )) s"

unit: $(VENV)
	$(PYTHON) -m pytest

# Stop naming the first tool that is missing
tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool not found" >&2; exit 1; }; done

# Unit tests, then the sign-off run; each prints its time
test: tools layout
	@start=$$(date +%s) && $(PYTHON) -m pytest && echo "stage unit tests: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && signoff run signoff/optra.toml -v && echo "stage signoff run: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
