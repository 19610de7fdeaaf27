# OpenROAD flow settings of the routed test block

export DESIGN_NAME = atsyn_adder
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(BLOCK_DIR)/atsyn_adder.v
export SDC_FILE = $(BLOCK_DIR)/atsyn_adder.sdc

# our cells beside the kit's
# The Makefile passes LIBRARY_CELLS and LIBRARY_VIEWS, the folder of their built views.
export ADDITIONAL_LEFS = $(foreach cell,$(LIBRARY_CELLS),$(LIBRARY_VIEWS)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(LIBRARY_CELLS),$(LIBRARY_VIEWS)/gds/$(cell).gds)

# This platform builds its library list from the corner lists and never reads ADDITIONAL_LIBS.
# The library has no fast corner yet, so ADDITIONAL_FAST_LIBS stays empty.
export ADDITIONAL_TYP_LIBS = $(LIBRARY_VIEWS)/lib/atsyn_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(LIBRARY_VIEWS)/lib/atsyn_slow_1p08V_125C.lib

# floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Decap cells break M1.b in the kit's deck, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
