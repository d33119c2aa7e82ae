# pulse-rack platform for OpenROAD-flow-scripts (ORFS).
#
#   make -C $FLOW_HOME PLATFORM=pulse_rack PLATFORM_DIR=<repo>/platform/pulse_rack \
#        DESIGN_CONFIG=<repo>/blocks/pulse_block.orfs.mk PULSE_RACK_BUILD=<build dir> route
#
# Views come from a library build of this repository ($PULSE_RACK_BUILD, default <repo>/build:
# tech LEF with our SITE, cell LEF, library GDS) and the committed Liberty (views/lib).
# Cell roles (tap, fill, decap, diode, tie) are read from cells/*/cell.toml, as in the
# project's own flow (pulse_rack/openroad.py).

export PULSE_RACK_ROOT  := $(abspath $(PLATFORM_DIR)/../..)
export PULSE_RACK_BUILD ?= $(PULSE_RACK_ROOT)/build
export PROCESS = 130

# cells of one kind, from the cell specs: $(call pr_cells,fill)
pr_cells = $(foreach f,$(shell grep -l '^kind *= *"$(1)"' $(PULSE_RACK_ROOT)/cells/*/cell.toml),pulse_rack__$(notdir $(patsubst %/cell.toml,%,$(f))))
pr_tie   = $(foreach f,$(shell grep -l '^outputs *= *{ *$(1) *= *"$(2)"' $(PULSE_RACK_ROOT)/cells/*/cell.toml),pulse_rack__$(notdir $(patsubst %/cell.toml,%,$(f))))

#-----------------------------------------------------
# Tech / libraries
#-----------------------------------------------------
export TECH_LEF  = $(PULSE_RACK_BUILD)/lef/pulse_rack_tech.tlef
export SC_LEF    = $(PULSE_RACK_BUILD)/views/lef/pulse_rack.lef
export LIB_FILES = $(PULSE_RACK_ROOT)/views/lib/pulse_rack__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(PULSE_RACK_BUILD)/gds/pulse_rack.gds $(ADDITIONAL_GDS)

# evaluated once (:=): ORFS re-reads this file in every sub-make
PR_TAP    := $(call pr_cells,tap)
PR_FILLS  := $(call pr_cells,decap) $(call pr_cells,fill)
PR_DIODE  := $(call pr_cells,diode)
PR_TIEHI  := $(call pr_tie,HI,1)
PR_TIELO  := $(call pr_tie,LO,0)

# physical-only and special cells are not for logic
export DONT_USE_CELLS := $(DONT_USE_CELLS) $(call pr_cells,decap) $(PR_DIODE)
export FILL_CELLS ?= $(PR_FILLS)

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = $(PR_TIEHI) HI
export TIELO_CELL_AND_PORT = $(PR_TIELO) LO
export MIN_BUF_CELL_AND_PORTS = pulse_rack__buf_1 A X
export ABC_DRIVER_CELL = pulse_rack__buf_1
export ABC_LOAD_IN_FF = 5
# no adder, latch or clock-gate cells in the library (0.1)
export ADDER_MAP_FILE :=

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = pulse_rack_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = $(PR_TAP)
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl

#-----------------------------------------------------
# Place / route
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# IR-drop analysis nets
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
