"""The KULS double-height frame: the fixed numbers every cell obeys (docs/frame.md explains each).

These are *frame* decisions (matching the kit's sg13g2 stdcell rows so our cells abut kit cells), not design
rules: every spacing/width/enclosure the layout code needs comes from the kit rule table (kuls.rules).
All values in um.
"""
from __future__ import annotations

SITE_W = 0.48          # site width (kit CoreSite); cell width is a multiple
ROW_H = 3.78           # one kit row
CELL_H = 2 * ROW_H     # 7.56: double height, bottom row like a kit R0 row, top row like an MX row
M2_PITCH = 0.48        # Metal2 vertical tracks x = k * 0.48 (offset 0)
M1_PITCH = 0.42        # Metal1 horizontal tracks y = k * 0.42 (offset 0); 7.56 = 18 tracks
RAIL_W = 0.44          # Metal1 VSS/VDD rails, like the kit's (VSS on y=0 and 7.56, VDD on y=3.78)
# the supplies, in the order they close every subckt's port list (docs/naming.md, "Port order")
SUPPLIES = ("VDD", "VDDL", "VSS")

# VDD NWell band (kit R0 row's well 1.75..4.17 merged with the MX row's 3.39..5.81)
NW_LO = 1.75
NW_HI = CELL_H - NW_LO  # 5.81
NW_OVER_EDGE = 0.24    # our VDD well reaches 0.24 beyond the right edge, as most kit cells' wells do
# the farthest any kit cell's NWell reaches beyond its boundary into a neighbour (sg13g2_slgcp_1: 0.30 on both
# sides; most cells 0.24): a VDDL well keeps NW.b1 from this (tests/test_layout.py measures the kit's GDS)
KIT_NW_REACH = 0.30
PSD_OVER_EDGE = 0.07   # a kit cell's pSD reaches 0.07 beyond its boundary

# tap strips under the rails, like the kit's: Activ +-0.15 about the rail centre, pSD +-0.18 for the p-tap
TAP_ACT_HALF = 0.15
TAP_PSD_HALF = 0.18
TAP_CONT_PITCH = 0.48  # tap contacts at x = (k + 1/2) * 0.48 like the kit's

# VDDL: two Metal3 pin stripes, full width, symmetric about the mid-line (R0 and MX rows meet one stripe set)
VDDL_Y = (1.89, CELL_H - 1.89)  # 1.89 and 5.67
VDDL_W = 0.40

GRID = 0.005           # kit manufacturing grid

# Rows of device Activ inside the frame (computed from the rules in kuls.layout.gen: see Frame.rows()).
