# ORFS design configuration of the routed test block (SPEC 2.7, 8.5).
# Run through `shwing block` (shwing/gates/block.py), which sets WORK_HOME under build/block/ and
# writes build/block/rc_corners.tcl (LAYER_PARASITICS_FILE) and build/block/make_tracks.tcl (MAKE_TRACKS)
# before calling make, and passes both on make's command line.
# The ls_inv view paths default to the repository's built views; the gate passes them on make's
# command line, so a run can point them elsewhere.

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SHWING_ROOT := $(abspath $(BLOCK_DIR)/../..)
KIT_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

export DESIGN_NAME = shwing_block
export DESIGN_NICKNAME = shwing_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/shwing_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# ls_inv views
LS_INV_LEF ?= $(SHWING_ROOT)/build/ls_inv/ls_inv.lef
LS_INV_GDS ?= $(SHWING_ROOT)/build/ls_inv/ls_inv.gds
LS_INV_TYP_LIB ?= $(SHWING_ROOT)/views/lib/shwing_typ_1p20V_25C.lib
LS_INV_SLOW_LIB ?= $(SHWING_ROOT)/views/lib/shwing_slow_1p08V_125C.lib

export ADDITIONAL_LEFS = $(LS_INV_LEF)
export ADDITIONAL_GDS = $(LS_INV_GDS)

# Two corners, each Liberty pair with its own RC (set_layer_rc -corner in LAYER_PARASITICS_FILE).
# The Liberty files are the kit's under $PDK_ROOT, plus ours.
export CORNERS = typ slow
export TYP_LIB_FILES = $(KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(LS_INV_TYP_LIB)
export SLOW_LIB_FILES = $(KIT_STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(LS_INV_SLOW_LIB)
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(KIT_STDCELL)/gds/sg13g2_stdcell.gds $(LS_INV_GDS)
export LAYER_PARASITICS_FILE ?= $(WORK_HOME)/rc_corners.tcl

# Routing tracks (SPEC 3.1a): the kit technology LEF's, every routing layer at its PITCH and OFFSET, written
# by the gate from $(KIT_STDCELL)/lef/sg13g2_tech.lef (shwing.tracks.make_tracks_tcl). ORFS's floorplan.tcl
# sources MAKE_TRACKS instead of the platform's make_tracks.tcl, whose tracks differ (views/slice_template.md).
export MAKE_TRACKS ?= $(WORK_HOME)/make_tracks.tcl

# Synthesis: every cell is instantiated by name in the Verilog; nothing for ABC to map.
export SYNTH_ARGS = -noabc

# Keep every ls_inv: set_dont_touch right after synthesis, stored in the database for all later steps.
export POST_SYNTH_TCL = $(BLOCK_DIR)/preserve_ls_inv.tcl

# Floorplan: the platform's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# Fill cells only: decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
