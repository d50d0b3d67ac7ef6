# OPTRA library build
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PYTHONPATH := $(CURDIR)

.PHONY: all layout views unit test venv clean

all: layout

layout:
	@start=$$(date +%s) && $(PYTHON) -m optra layout && echo "stage layout: $$(( $$(date +%s) - start )) s"

# Copy the views just built over the committed ones
views: layout
	cp build/lef/*.lef lef/
	cp build/layout/digests.txt layout/digests.txt

unit:
	$(PYTHON) -m pytest

# Unit tests, then the sign-off run; each prints its time
test: layout
	@start=$$(date +%s) && $(PYTHON) -m pytest && echo "stage unit tests: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && signoff run signoff/optra.toml && echo "stage signoff run: $$(( $$(date +%s) - start )) s"

venv:
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'

clean:
	rm -rf build
