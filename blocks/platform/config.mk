# ibt130: Ibtrim's cells on the sky130hs technology LEF with the ibtunit site

export PROCESS = 130

# technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/ibt130.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/ibtrim_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/ibtrim__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)
export DONT_USE_CELLS +=

# fill, tap and the buffer that the resizer would reach for
export FILL_CELLS ?= ibt_fill_1
export TAP_CELL_NAME = ibt_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MIN_BUF_CELL_AND_PORTS = ibt_buf_2 A X

# the tie cell that gives constants through gates
export TIEHI_CELL_AND_PORT = ibt_tie_1 HI
export TIELO_CELL_AND_PORT = ibt_tie_1 LO

# floorplan
export PLACE_SITE = ibtunit
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export MACRO_PLACE_HALO ?= 40 40

# place and route
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl

# views and analysis
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = ibt_tap_1*
