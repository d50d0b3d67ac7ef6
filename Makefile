# OPTRA library build
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PYTHONPATH := $(CURDIR)

.PHONY: all layout views unit test venv clean tools
TOOLS = signoff klayout magic netgen ngspice

all: layout

layout:
	@start=$$(date +%s) && $(PYTHON) -m optra layout && echo "stage layout: $$(( $$(date +%s) - start )) s"

# Copy the views just built over the committed ones
views: layout
	cp build/lef/*.lef lef/
	cp build/layout/digests.txt layout/digests.txt

unit:
	$(PYTHON) -m pytest

# Stop naming the first tool that is missing
tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool not found" >&2; exit 1; }; done

# Unit tests, then the sign-off run; each prints its time
test: tools layout
	@start=$$(date +%s) && $(PYTHON) -m pytest && echo "stage unit tests: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && signoff run signoff/optra.toml -v && echo "stage signoff run: $$(( $$(date +%s) - start )) s"

venv:
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'

clean:
	rm -rf build
