# Kadelo platform for OpenROAD-flow-scripts; make block assembles it in build/block/platform
export PROCESS = 130

# technology and library
export TECH_LEF = $(PLATFORM_DIR)/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/kadelo.lef
export LIB_FILES = $(PLATFORM_DIR)/kadelo_tt_1p20V_27C.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))
export DONT_USE_CELLS ?=

# the cells that the flow places by itself
export TIEHI_CELL_AND_PORT = TIEHL H
export TIELO_CELL_AND_PORT = TIEHL L
export MIN_BUF_CELL_AND_PORTS = BUF_X2 A Y
export ABC_DRIVER_CELL = BUF_X2
export ABC_LOAD_IN_FF = 4.0
export FILL_CELLS = FILL1

# floorplan
export PLACE_SITE = KadeloSite
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# place and route
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# GDS
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
