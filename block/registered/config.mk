# The routed test block: atsyn_dfsstc_1 on every input and output of the adder, made by make block.
# The adder alone: make block BLOCK_CONFIG=block/config.mk BLOCK_DESIGN=atsyn_adder
include $(dir $(DESIGN_CONFIG))../config.mk

REGISTERED_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export DESIGN_NAME = atsyn_adder_registered
export VERILOG_FILES = $(REGISTERED_DIR)/../atsyn_adder.v $(REGISTERED_DIR)/atsyn_adder_registered.v
export SDC_FILE = $(REGISTERED_DIR)/atsyn_adder_registered.sdc

# 98 flip-flops of 49 um2 besides the adder
export DIE_AREA = 0 0 170 170
export CORE_AREA = 20 20 150 150
