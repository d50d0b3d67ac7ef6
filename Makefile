# OPTRA library build
PYTHON := .venv/bin/python
VENV := .venv/.installed
export PYTHONPATH := $(CURDIR)

.PHONY: all layout views unit test venv clean tools pin-access
TOOLS = signoff klayout magic netgen ngspice openroad

all: layout

# Create the virtual environment whenever it is missing or older than pyproject.toml
$(VENV): pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)

layout: $(VENV)
	@start=$$(date +%s) && $(PYTHON) -m optra layout && echo "stage layout: $$(( $$(date +%s) - start )) s"

# Copy the views just built over the committed ones
views: layout
	cp build/lef/*.lef lef/
	cp build/layout/digests.txt layout/digests.txt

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
