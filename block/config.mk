# pe_edge on the Kadelo platform; make block runs it with PLATFORM_DIR in build/block/platform
export DESIGN_NAME = pe_edge
export PLATFORM = kadelo
export VERILOG_FILES = $(KADELO_ROOT)/block/pe_edge.v
export SDC_FILE = $(KADELO_ROOT)/block/pe_edge.sdc

# die and core on the tracks: the core starts 14 sites and one row from the die's corner, as
# initialize_floorplan puts rows on whole row heights, and holds 48 sites in four rows
export DIE_AREA = 0 0 36.48 32.76
export CORE_AREA = 6.72 5.46 29.76 27.30

# the path's cells and nets stay as the RTL gives them, and every port already has its stage
export PRE_FLOORPLAN_TCL = $(KADELO_ROOT)/block/dont_touch.tcl
export DONT_BUFFER_PORTS = 1

# one seed and one thread
export OR_SEED = 1
export NUM_CORES = 1
