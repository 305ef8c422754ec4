export PROCESS = ihp-sg13g2

# views
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/scaft_hv.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/scaft_hv_typ_3p30V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/scaft_hv_slow_3p00V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# cells the flow inserts or needs
export TIEHI_CELL_AND_PORT = scaft_tiehi L_HI
export TIELO_CELL_AND_PORT = scaft_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = scaft_buf_1 A X
export ABC_DRIVER_CELL = scaft_buf_1
export ABC_LOAD_IN_FF = 6.0
export TAP_CELL_NAME = scaft_tap_1
export FILL_CELLS = scaft_fill_1 scaft_fill_2 scaft_fill_4
export DONT_USE_CELLS =

# floorplan
export PLACE_SITE = scaft_hv_site
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export SCAFT_TAP_DISTANCE = 15

# place and route
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# extraction and layout
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
