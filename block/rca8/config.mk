export PLATFORM = scaft_hv
export DESIGN_NAME = rca8

export SYNTH_NETLIST_FILES ?= $(dir $(DESIGN_CONFIG))rca8.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))rca8.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_netlist.tcl

# A row is 130 sites, two free runs of 62 sites between three taps, and the core holds 24 rows. The core
# origin is a whole number of sites and rows.
export DIE_AREA = 0 0 72.00 98.28
export CORE_AREA = 4.80 3.78 67.20 94.50

# one CPL adder in the first row and one in the last
export SCAFT_EDGE_CELL = scaft_fa_cpl_1
export SCAFT_EDGE_INSTANCES = cpl_bit0 cpl_bit7
export POST_TAPCELL_TCL = $(dir $(DESIGN_CONFIG))edge_rows.tcl

export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export OR_SEED = 7
