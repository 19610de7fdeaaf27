# The registered block: atsyn_dfsstc_1 on every input and output of the adder.
# Run by hand with make block BLOCK_CONFIG=block/registered/config.mk; it does not route clean yet
# (design review B1), so CI routes the block in the folder above. The runs on record were made
# with these two files in place of block/atsyn_adder.v and .sdc; this file itself has not been run.
include $(dir $(DESIGN_CONFIG))../config.mk

REGISTERED_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(REGISTERED_DIR)/atsyn_adder.v
export SDC_FILE = $(REGISTERED_DIR)/atsyn_adder.sdc

# 98 flip-flops of 49 um2 besides the adder
export DIE_AREA = 0 0 170 170
export CORE_AREA = 20 20 150 150
