# OpenROAD flow configuration of the triplicated counter
# Paths come from the project's Makefile, which runs this flow from the project root.
export DESIGN_NAME = counter_tmr
export DESIGN_NICKNAME = counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OPTRA_ROOT)/block/counter.v
export SDC_FILE = $(OPTRA_ROOT)/block/counter.sdc

# OPTRA cells beside the kit's
export ADDITIONAL_LEFS = $(OPTRA_LEFS)
export ADDITIONAL_GDS = $(OPTRA_GDS)
export ADDITIONAL_LIBS = $(OPTRA_TYP_LIB)
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(OPTRA_TYP_LIB)

# Map inferred registers with OPTRA's Liberty alone, so that op_tmrdff_1 is their only flip-flop and a
# register with an asynchronous reset stops synthesis rather than becoming a single kit flip-flop
export DFF_LIB_FILE = $(OPTRA_TYP_LIB)

# Keep op_tfilt_1, a filter whose Liberty function is a buffer's, out of ABC's and the resizer's buffering,
# and make the instantiated filters dont_touch before floorplan's timing repair
export DONT_USE_CELLS = op_tfilt_1
export PRE_FLOORPLAN_TCL = $(OPTRA_ROOT)/block/dont_touch.tcl

# Tracks on the cells' grid; fill cells alone, because the kit's decap cells break M1.b beside them
export MAKE_TRACKS = $(OPTRA_TRACKS)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The kit's power grid needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140.16 140.22
export CORE_AREA = 20.16 20.16 120.48 120.96
export PLACE_DENSITY = 0.35
export OR_SEED = 1
export USE_FILL = 0
