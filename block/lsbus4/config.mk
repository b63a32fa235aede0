# ORFS design config of KULS block lsbus4 (platform ihp-sg13g2).
# Run through `make block` (mk/block.mk -> kuls.block.run), which resolves each cell of KULS_CELLS to its own
# views and passes them as four lists, one absolute path per cell in KULS_CELLS order:
#   KULS_CELL_LEFS  KULS_CELL_GDS  KULS_CELL_LIBS  KULS_CELL_CDLS
# (cells/<cell>/<cell>.lef, build/<cell>/<cell>.gds, cells/<cell>/<cell>_typ_1p20V_0p40V_27C.lib,
# cells/<cell>/<cell>.cdl; a missing file stops the run, naming it: there is no stand-in).
# Numbers here are in spec.yaml; tests/test_block.py compares them.
KULS_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# the level shifter masters the block reads (spec.yaml cells)
export KULS_CELLS = kuls_tscwls_x1 kuls_tscwls_x2 kuls_wls_x1
# the row cells it reads (spec.yaml row_cells), their views passed the same way as the shifters' but in four lists
# of their own, KULS_ROW_LEFS KULS_ROW_GDS KULS_ROW_LIBS KULS_ROW_CDLS (a missing file stops the run)
export KULS_ROW_CELLS = kuls_tap kuls_fill_x1 kuls_fill_x2

# each list: one file per cell, in KULS_CELLS order, the cell's own (file name starts with the cell name)
# kuls_views_check(cells variable, list variables)
define kuls_views_check
$(foreach v,$(2),\
  $(if $(filter $(words $($(1))),$(words $($(v)))),,\
    $(error lsbus4: $(v) must list one file per cell of $(1) ($($(1))), got '$($(v))' (use `make block`))))
$(foreach v,$(2),\
  $(foreach i,$(shell seq $(words $($(1)))),\
    $(if $(filter $(word $(i),$($(1)))%,$(notdir $(word $(i),$($(v))))),,\
      $(error lsbus4: $(v) entry $(i) '$(word $(i),$($(v)))' is not a view of $(word $(i),$($(1)))))))
endef
$(eval $(call kuls_views_check,KULS_CELLS,KULS_CELL_LEFS KULS_CELL_GDS KULS_CELL_LIBS KULS_CELL_CDLS))
$(eval $(call kuls_views_check,KULS_ROW_CELLS,KULS_ROW_LEFS KULS_ROW_GDS KULS_ROW_LIBS KULS_ROW_CDLS))

export DESIGN_NAME     = kuls_lsbus4
export DESIGN_NICKNAME = lsbus4
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KULS_BLOCK_DIR)/kuls_lsbus4.v
export SDC_FILE      = $(KULS_BLOCK_DIR)/constraint.sdc

# one STA corner, named as in spec.yaml: every OpenROAD step then reads TYP_LIB_FILES with
# `read_liberty -corner typ` (scripts/read_liberty.tcl), which the block's corner check reads back from the logs
export CORNERS = typ

# the level shifters (typical corner only: the typ Liberty set is TYP_LIB_FILES, which synthesis reads as LIB_FILES)
# placement plan read by floorplan.tcl: instance:master:row orientation (spec.yaml shifters)
export KULS_LS_PLAN = u_ls0:kuls_tscwls_x1:R0 u_ls1:kuls_tscwls_x2:R0 u_ls2:kuls_wls_x1:MX u_ls3:kuls_tscwls_x1:MX
export KULS_LS_SITE = kuls_dh
export ADDITIONAL_LEFS     += $(KULS_CELL_LEFS) $(KULS_ROW_LEFS)
export ADDITIONAL_GDS      += $(KULS_CELL_GDS) $(KULS_ROW_GDS)
export ADDITIONAL_TYP_LIBS += $(KULS_CELL_LIBS) $(KULS_ROW_LIBS)
export ADDITIONAL_SITES     = kuls_dh
export DONT_USE_CELLS      += $(KULS_CELLS) $(KULS_ROW_CELLS)
export CDL_FILE             = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(KULS_CELL_CDLS) $(KULS_ROW_CDLS)
export PWR_NETS_VOLTAGES    = VDD 1.2 VDDL 0.4
export GND_NETS_VOLTAGES    = VSS 0.0

# floorplan: core 62.40 x 45.36 um at (24.00, 26.46) = 130 sites x 12 rows = 6 double-height rows (the
# core's lower edge sits on the 3.78 um row grid, else the floorplan snaps it); margins 24.00 / 26.46 um,
# enough for a ring of three nets: 4.5 + 3 x 5 + 2 x 2 = 23.5 um
export DIE_AREA  = 0 0 110.40 98.28
export CORE_AREA = 24.00 26.46 86.40 71.82
export PDN_TCL            = $(KULS_BLOCK_DIR)/pdn.tcl
export PRE_FLOORPLAN_TCL  = $(KULS_BLOCK_DIR)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(KULS_BLOCK_DIR)/floorplan.tcl
export PLACE_DENSITY      = 0.45
# tracks on the technology LEF's grid, where our pins' access points are (the core origin is on it)
export MAKE_TRACKS        = $(KULS_BLOCK_DIR)/make_tracks.tcl

# fill cells only: kit decaps next to router vias gave M1.b in the kit deck. They fill every gap that
# fillcell.tcl (PRE_FILLCELL_TCL) leaves: it fills the gaps next to the shifters in their double-height rows
# with ours (KULS_ROW_FILLS) first.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export KULS_ROW_FILLS = kuls_fill_x2 kuls_fill_x1
export PRE_FILLCELL_TCL = $(KULS_BLOCK_DIR)/fillcell.tcl

# taps: the kit rows as the kit platform does (cut_rows, no tap cell); kuls_tap in every double-height row, tie
# strips at most KULS_TAP_GAP_UM apart edge to edge (spec.yaml taps: tap_gap_limit_um of docs/frame.md)
export TAPCELL_TCL = $(KULS_BLOCK_DIR)/tapcell.tcl
export KULS_TAP_MASTER = kuls_tap
export KULS_TAP_GAP_UM = 40.0

# determinism
export OR_SEED = 42

# IO pins on the top and bottom edges only (Metal2): the left/right edges carry the VDDL Metal3 stripes,
# which run out to the outermost ring
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
