export PLATFORM = scaft_hv
export DESIGN_NAME = rca8

export SYNTH_NETLIST_FILES ?= $(dir $(DESIGN_CONFIG))rca8.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))rca8.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_netlist.tcl

# A row is 64 sites, a length at which every free run that tapcell leaves between taps, in the first and last
# rows too, is longer than the 27-site adder. The core origin is a whole number of sites and rows.
export DIE_AREA = 0 0 40.32 45.36
export CORE_AREA = 4.80 3.78 35.52 41.58

export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export OR_SEED = 7
