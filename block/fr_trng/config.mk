# fr_trng flow configuration

export DESIGN_NAME = fr_trng
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(BLOCK_DIR)/../..)

# netlist as written
# SYNTH_NETLIST_FILES makes the synthesis step copy the netlist instead of running Yosys,
# so no loop of the ring or the pipeline is restructured.
export VERILOG_FILES = $(BLOCK_DIR)/fr_trng.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/fr_trng.v
export SDC_FILE = $(BLOCK_DIR)/fr_trng.sdc

# library cells, one committed LEF each
LIBRARY_CELLS := $(notdir $(basename $(sort $(wildcard $(PROJECT_ROOT)/lef/fr_*.lef))))
export ADDITIONAL_LEFS = $(LIBRARY_CELLS:%=$(PROJECT_ROOT)/lef/%.lef)
export ADDITIONAL_GDS = $(LIBRARY_CELLS:%=$(PROJECT_ROOT)/build/gds/%.gds)

# The ihp-sg13g2 platform ignores ADDITIONAL_LIBS, so the Liberty files must enter here.
export ADDITIONAL_TYP_LIBS = $(PROJECT_ROOT)/lib/fickle_ring_tt.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_ROOT)/lib/fickle_ring_ss.lib

# floorplan
# The platform's power ring needs a core of at least 100 um with 20 um of die
# around it. The corners sit on the 0.48 um site and the 0.42 um Metal2 grid.
export DIE_AREA = 0 0 142.56 142.38
export CORE_AREA = 20.16 20.16 122.40 122.22

# keep the netlist as written
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/before_floorplan.tcl
export PRE_PDN_TCL = $(BLOCK_DIR)/before_pdn.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/after_pdn.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# fill cells only
# The platform's list also holds sg13g2_decap_4 and sg13g2_decap_8, which break
# the kit's DRC rule M1.b, and decaps are not allowed in this block's netlist.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# repeatable runs
export OR_SEED = 1
export NUM_CORES = 4
