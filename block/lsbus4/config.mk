# ORFS design config of KULS block lsbus4 (platform ihp-sg13g2).
# Run through `make block` (mk/block.mk), which passes the level shifter's views as
#   KULS_LS_LEF  KULS_LS_GDS  KULS_LS_LIB  KULS_LS_CDL
# (absolute paths; defaults: the real views once all four exist, else the stand-in in build/block/standin).
# Numbers here are in spec.yaml; tests/test_block.py compares them.
KULS_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

ifeq ($(strip $(KULS_LS_LEF)),)
  $(error lsbus4: KULS_LS_LEF/GDS/LIB/CDL must be given (use `make block`))
endif

export DESIGN_NAME     = kuls_lsbus4
export DESIGN_NICKNAME = lsbus4
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KULS_BLOCK_DIR)/kuls_lsbus4.v
export SDC_FILE      = $(KULS_BLOCK_DIR)/constraint.sdc

# one STA corner, named as in spec.yaml: every OpenROAD step then reads TYP_LIB_FILES with
# `read_liberty -corner typ` (scripts/read_liberty.tcl), which the block's corner check reads back from the logs
export CORNERS = typ

# the level shifter (typical corner only: the typ Liberty set is TYP_LIB_FILES, which synthesis reads as LIB_FILES)
export KULS_LS_MASTER  = kuls_tscwls_x1
export KULS_LS_SITE    = kuls_dh
export ADDITIONAL_LEFS     += $(KULS_LS_LEF)
export ADDITIONAL_GDS      += $(KULS_LS_GDS)
export ADDITIONAL_TYP_LIBS += $(KULS_LS_LIB)
export ADDITIONAL_SITES     = kuls_dh
export DONT_USE_CELLS      += kuls_tscwls_x1
export CDL_FILE             = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(KULS_LS_CDL)
export PWR_NETS_VOLTAGES    = VDD 1.2 VDDL 0.4
export GND_NETS_VOLTAGES    = VSS 0.0

# floorplan: core 62.40 x 45.36 um at (24.00, 26.46) = 130 sites x 12 rows = 6 double-height rows (the
# core's lower edge sits on the 3.78 um row grid, else the floorplan snaps it); margins 24.00 / 26.46 um,
# enough for a ring of three nets: 4.5 + 3 x 5 + 2 x 2 = 23.5 um
export DIE_AREA  = 0 0 110.40 98.28
export CORE_AREA = 24.00 26.46 86.40 71.82
export PDN_TCL            = $(KULS_BLOCK_DIR)/pdn.tcl
export POST_FLOORPLAN_TCL = $(KULS_BLOCK_DIR)/floorplan.tcl
export PLACE_DENSITY      = 0.45
# tracks on the technology LEF's grid, where our pins' access points are (the core origin is on it)
export MAKE_TRACKS        = $(KULS_BLOCK_DIR)/make_tracks.tcl

# fill cells only: kit decaps next to router vias gave M1.b in the kit deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# determinism
export OR_SEED = 42

# IO pins on the top and bottom edges only (Metal2): the left/right edges carry the VDDL Metal3 stripes,
# which run out to the outermost ring
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
