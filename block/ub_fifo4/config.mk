# ub_fifo4 in ORFS on ihp-sg13g2, with the ubod cells added to the kit's
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBRARY_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = ub_fifo4
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/ub_fifo4.v
export SDC_FILE = $(BLOCK_DIR)/ub_fifo4.sdc

# our cells
UBOD_CELLS = ub_c2_1 ub_ac2p_1 ub_mutex2_1 ub_dc2_1 ub_dor2_1
export ADDITIONAL_LEFS = $(foreach cell,$(UBOD_CELLS),$(LIBRARY_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(UBOD_CELLS),$(LIBRARY_ROOT)/build/gds/$(cell).gds)

# The platform builds LIB_FILES from its typ list alone and never reads ADDITIONAL_LIBS,
# so our Liberty goes into the typ, slow and fast lists at the kit's matching corners.
export ADDITIONAL_TYP_LIBS = $(LIBRARY_ROOT)/lib/ubod_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(LIBRARY_ROOT)/lib/ubod_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(LIBRARY_ROOT)/lib/ubod_ff_1p32V_m40C.lib

# 79 cells of about 1520 um2. At 35% the core is too short for the kit's
# TopMetal2 straps (PDN-0185).
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The netlist is already made of the kit's cells and ours, and goes to placement as written.
# Yosys would put a buffer between each latch and its DOUT port, and placement would buffer
# every port, so both are off and the routed block holds the cells that the testbench ran.
export SYNTH_INSBUF = 0
export DONT_BUFFER_PORTS = 1

# CTS finds no clock net, warns (CTS-0083) and goes on, so the flow needs no switch to skip it.
