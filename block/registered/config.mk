# The registered block: atsyn_dfsstc_1 on every input and output of the adder.
# Run by hand with make block BLOCK_CONFIG=block/registered/config.mk BLOCK_DESIGN=atsyn_adder_registered
# BLOCK_CELLS="atsyn_xor2_1 atsyn_maj3_1 atsyn_fa_1 atsyn_dfsstc_1"; it does not route clean yet
# (design review B1), so CI routes the block in the folder above. block/README.md gives its runs.
include $(dir $(DESIGN_CONFIG))../config.mk

REGISTERED_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export DESIGN_NAME = atsyn_adder_registered
export VERILOG_FILES = $(REGISTERED_DIR)/../atsyn_adder.v $(REGISTERED_DIR)/atsyn_adder_registered.v
export SDC_FILE = $(REGISTERED_DIR)/atsyn_adder_registered.sdc

# 98 flip-flops of 49 um2 besides the adder
export DIE_AREA = 0 0 170 170
export CORE_AREA = 20 20 150 150
