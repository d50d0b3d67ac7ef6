# OPTRA library build
PYTHON := .venv/bin/python
VENV := .venv/.installed
export PYTHONPATH := $(CURDIR)

.PHONY: all layout views unit test venv clean tools char datasheets budget block picture area
.DELETE_ON_ERROR:
TOOLS = signoff klayout magic netgen ngspice openroad iverilog

# One worker for each core that this process may use
JOBS := $(shell nproc)

all: layout

# Create the virtual environment whenever it is missing or older than pyproject.toml
$(VENV): pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)

# Drawing a cell writes its GDS, LEF, diffusion listing, pickled Layout (for the unit tests) and digest, the
# digest last, and build/layout/digests.txt is assembled from the digests of every cell drawn. The largest
# netlist comes first, so that the longest draw starts first.
CELLS ?= $(basename $(notdir $(shell ls -S cells/*.cdl)))
LAYOUT_INPUTS = tech/sg13g2_rules.toml tech/row.toml tech/block_grid.toml $(wildcard optra/layout/*.py) \
	optra/netlist.py optra/tech.py optra/geometry.py
DRAWN = $(foreach cell,$(CELLS),build/gds/$(cell).gds build/lef/$(cell).lef build/layout/$(cell).diffusion.txt \
	build/layout/$(cell).pickle build/layout/$(cell).digest)

build/gds/%.gds build/lef/%.lef build/layout/%.diffusion.txt build/layout/%.pickle build/layout/%.digest: \
		cells/%.cdl $(LAYOUT_INPUTS) | $(VENV)
	@$(PYTHON) -m optra layout $*

build/layout/digests.txt: $(DRAWN)
	@$(PYTHON) -m optra layout --digests

# Draw the cells that are out of date, one process each. With -k every cell is tried when one fails, and
# digests.txt is then written without the failed ones.
layout: $(VENV)
	@start=$$(date +%s) \
	&& { $(MAKE) -s -k -j$(JOBS) --output-sync=target build/layout/digests.txt \
	     || { $(PYTHON) -m optra layout --digests; exit 1; }; } \
	&& echo "stage layout: $$(( $$(date +%s) - start )) s"

# Extract, simulate both corners and write build/extracted, build/lib and build/verilog. A register's
# constraints are bisected at the transitions of its committed scan (scans/NAME.toml), which must carry the
# digest of the layout drawn now; after a layout change run `python -m optra scan NAME` and commit the file.
CHAR_CELLS = op_maj3_1 op_mino3_1 op_tmrdff_1 op_tfilt_1
CORNERS = typ_1p20V_25C slow_1p08V_125C
CHAR_INPUTS = $(foreach cell,$(CHAR_CELLS),build/gds/$(cell).gds) $(wildcard scans/*.toml cells/*.cdl optra/char/*.py) \
	signoff/optra.limits.toml optra/netlist.py optra/tech.py
CHARACTERISED = $(foreach corner,$(CORNERS),build/lib/optra_$(corner).lib) \
	$(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice build/verilog/$(cell).v)

$(CHARACTERISED) &: $(CHAR_INPUTS) | $(VENV)
	@start=$$(date +%s) && $(PYTHON) -m optra char $(CHAR_CELLS) && echo "stage characterisation: $$(( $$(date +%s) - start )) s"

# Draw with every core first; the sub-make then only compares the times of the drawings
char: layout
	@$(MAKE) -s --no-print-directory $(CHARACTERISED)

# Datasheets from the committed Liberty files
DATASHEET_INPUTS = $(wildcard lib/*.lib lef/*.lef scans/*.toml optra/char/*.py) optra/netlist.py optra/tech.py \
	benches/tfilt.py signoff/optra.limits.toml
DATASHEETS = $(foreach cell,$(CHAR_CELLS),build/datasheets/$(cell).md build/datasheets/$(cell).svg)

$(DATASHEETS) &: $(DATASHEET_INPUTS) | $(VENV)
	@start=$$(date +%s) && $(PYTHON) -m optra views --out build/datasheets && echo "stage datasheets: $$(( $$(date +%s) - start )) s"

datasheets: $(DATASHEETS)

# Area report from the committed Liberty and LEF files and the kit's own. The kit files are inputs only when they
# exist, so that a missing kit stops the command with its path rather than make with a missing rule.
KIT_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
AREA_INPUTS = lib/optra_typ_1p20V_25C.lib $(wildcard lef/*.lef) optra/area.py optra/char/liberty.py \
	optra/char/logic.py optra/tech.py $(wildcard $(KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	$(KIT_STDCELL)/lef/sg13g2_stdcell.lef)

build/area.md: $(AREA_INPUTS) | $(VENV)
	@start=$$(date +%s) && $(PYTHON) -m optra area --out $@ && echo "stage area: $$(( $$(date +%s) - start )) s"

area: build/area.md

# Simulator setting study, register starts, run counts, a characterisation on two cores and the projection
budget: layout
	$(PYTHON) -m optra budget

# Copy the views just built over the committed ones, then write the datasheets from them
views: layout
	cp build/lef/*.lef lef/
	cp build/layout/digests.txt layout/digests.txt
	if [ -d build/lib ]; then mkdir -p lib verilog && cp build/lib/*.lib lib/ && cp build/verilog/*.v verilog/; fi
	$(PYTHON) -m optra views --out doc/datasheets

# Routed block: the triplicated counters through the OpenROAD flow, with OPTRA's LEF, GDS and committed Liberty
BLOCK_DIR ?= build/block
BLOCK_CELLS ?= op_maj3_1 op_mino3_1 op_tmrdff_1 op_tfilt_1
OPTRA_LEFS ?= $(foreach cell,$(BLOCK_CELLS),$(CURDIR)/lef/$(cell).lef)
OPTRA_GDS ?= $(foreach cell,$(BLOCK_CELLS),$(CURDIR)/build/gds/$(cell).gds)
OPTRA_TYP_LIB ?= $(CURDIR)/lib/optra_typ_1p20V_25C.lib
OPTRA_SLOW_LIB ?= $(CURDIR)/lib/optra_slow_1p08V_125C.lib
# OPTRA's Liberty file of each corner, for the timing of the routed block
OPTRA_CORNER_LIBS = typ_1p20V_25C=$(OPTRA_TYP_LIB) slow_1p08V_125C=$(OPTRA_SLOW_LIB)
BLOCK_RESULTS = $(BLOCK_DIR)/work/results/ihp-sg13g2/counter/base
BLOCK_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(abspath $(BLOCK_DIR))/work OPTRA_ROOT=$(CURDIR) OPTRA_LEFS="$(OPTRA_LEFS)" \
	OPTRA_GDS="$(OPTRA_GDS)" OPTRA_TYP_LIB=$(OPTRA_TYP_LIB) OPTRA_TRACKS=$(abspath $(BLOCK_DIR))/make_tracks.tcl \
	NUM_CORES=$(shell nproc)
# block/bit_figures.py only reads the routed block, so it is no input of it
BLOCK_INPUTS = $(filter-out %/__pycache__ block/bit_figures.py,$(wildcard block/*)) $(wildcard lef/*.lef lib/*.lib) \
	tech/block_grid.toml $(patsubst $(CURDIR)/%,%,$(OPTRA_LEFS) $(OPTRA_GDS) $(OPTRA_TYP_LIB) $(OPTRA_SLOW_LIB))
ROUTED = $(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds $(foreach corner,$(CORNERS),$(BLOCK_DIR)/sta_$(corner).txt)

# Route again only when an input is newer, and then from an empty work folder
$(ROUTED) &: $(BLOCK_INPUTS) | $(VENV)
	@rm -f $(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds $(BLOCK_DIR)/6_final.spef
	@mkdir -p $(BLOCK_DIR) && rm -rf $(BLOCK_DIR)/work
	@start=$$(date +%s) \
	&& $(PYTHON) block/make_tracks.py > $(BLOCK_DIR)/make_tracks.tcl \
	&& $(BLOCK_FLOW) synth > $(BLOCK_DIR)/synth.log 2>&1 \
	&& $(PYTHON) block/check_synth.py $(BLOCK_RESULTS)/1_2_yosys.v --registers 12 --tmrdff 4 \
	   --filters 4 --filtered en \
	&& $(BLOCK_FLOW) finish > $(BLOCK_DIR)/flow.log 2>&1 \
	&& cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/ \
	|| { tail -n 30 $(BLOCK_DIR)/*.log >&2; exit 1; }; \
	echo "stage block: $$(( $$(date +%s) - start )) s"
	@for pair in $(OPTRA_CORNER_LIBS); do corner=$${pair%%=*}; \
	  CORNER_LIBS="$(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$$corner.lib $${pair#*=}" \
	  RESULTS=$(BLOCK_RESULTS) sta -no_init -exit block/sta_corners.tcl > $(BLOCK_DIR)/sta_$$corner.txt 2>&1 \
	  || { tail -n 20 $(BLOCK_DIR)/sta_$$corner.txt >&2; exit 1; }; \
	  echo "  $$corner: $$(grep -E '^worst slack' $(BLOCK_DIR)/sta_$$corner.txt | tr '\n' ' ')"; \
	  sed -n 's/^register slack /    /p; s/^filter delay /    filter /p' $(BLOCK_DIR)/sta_$$corner.txt; done

# Check the committed views before anything is drawn. A missing one also removes the routed block, so that no
# stale block is signed off. The sub-make draws the block's cells when they are out of date.
block:
	@for file in $(OPTRA_LEFS) $(OPTRA_TYP_LIB) $(OPTRA_SLOW_LIB); do \
	  [ -f $$file ] || { echo "error: $$file not found; the block needs every OPTRA cell's LEF and Liberty" >&2; \
	  rm -f $(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds $(BLOCK_DIR)/6_final.spef; exit 1; }; done
	@$(MAKE) -s --no-print-directory $(ROUTED)

# Picture of the routed block for doc/block.md
picture: $(VENV)
	$(PYTHON) block/picture.py $(BLOCK_DIR)/6_final.gds doc/block.png

# Unit tests, one worker for each core, the longest tests first (tests/conftest.py)
PYTEST = $(PYTHON) -m pytest -n $(JOBS) --maxschedchunk 1

unit: layout
	$(PYTEST)

# Stop naming the first tool that is missing
tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool not found" >&2; exit 1; }; done

# Unit tests, then the sign-off run; each prints its time. The unit tests read build/extracted, and the sign-off
# run reads build/lib, build/datasheets, build/area.md and the routed block, so each of those is made first when
# out of date.
test: tools layout block char datasheets area
	@start=$$(date +%s) && $(PYTEST) && echo "stage unit tests: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && signoff run signoff/optra.toml -v && echo "stage signoff run: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
