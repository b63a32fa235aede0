# The KULS cell frame (double height, two supplies)

Every KULS cell is drawn inside this frame, so that it abuts the kit's `sg13g2_stdcell` cells and itself in
any placement a row-based placer makes. The numbers live in one place, `kuls/layout/frame.py`; every
design-rule value the generator needs (spacings, widths, enclosures) comes from the kit's own DRC deck through
`kuls/rules` (`load_rules()`), never from this page. All values in µm, origin at the cell's lower-left corner.

## Size and site

| what | value | why |
|---|---|---|
| height | **7.56** = 2 × 3.78 | two kit rows; the bottom half is like a kit R0 row, the top half like an MX row |
| width | multiple of **0.48** | the kit's site width; the generator sizes each cell from its CDL and stick diagram (kuls_tscwls_x1: the LEF's SIZE, `build/<cell>/<cell>_layout.json`) |
| SITE | `kuls_dh` 0.48 BY 7.56, CLASS CORE, SYMMETRY X Y | OpenROAD then makes double-height rows on the VSS-bottom CoreSite rows (declaring 7.56 on CoreSite lands cells on odd rows and shorts VDD to VSS) |
| boundary | prBoundary (189/4) = (0, 0)–(W, 7.56) | like the kit cells |

The cell may be placed R0, MX, MY or R180: it is symmetric at the frame level (VSS top and bottom, VDD in the
middle, VDDL stripes symmetric about y = 3.78), and the checks below hold mirrored.

## Supplies

| net | shape | where | why |
|---|---|---|---|
| VSS | Metal1 rail 0.44 wide, full width, pin 8/2 + label 8/25 | centred on y = 0 and y = 7.56 | same as the kit's rails, so PDN follow-pins run through |
| VDD | Metal1 rail 0.44 wide, full width, pin 8/2 + label 8/25 | centred on y = 3.78 | the kit's VDD rail of the R0 row below / MX row above the mid-line |
| VDDL | two Metal3 stripes 0.40 wide, full width, pin 30/2 + label 30/25 | centred on y = 1.89 and y = 5.67 | symmetric about the mid-line: a PDN stripe set at pitch 7.56 meets one stripe in R0 and in MX rows; never over a Metal1 rail line (a VDDL stripe over a rail blocks the VDD via stacks, PDN-0179) |

Inside the cell the two VDDL stripes are tied together (Metal2 risers with Via2 at each stripe), so the cell is
one VDDL net on its own (LVS of the cell alone sees one VDDL pin).

## Wells and implants

| layer | extent | why |
|---|---|---|
| VDD NWell | y = **1.75 … 5.81**, from the VDD PMOS region to **0.24 beyond the right edge** | the merged wells of a kit R0 row (1.75 … 4.17) and MX row (3.39 … 5.81); a kit cell's well reaches 0.24 beyond its boundary, ours does the same |
| pSD (PMOS) | y = 1.75 … 3.60 and 3.96 … 5.81 over the VDD well, to 0.07 beyond the right edge | stops pSD.d1 (0.03) short of the n-tap under the VDD rail, like the kit's (1.76 … 3.60) |
| pSD under the VSS rails | ±0.18 about each VSS rail, full width and beyond both edges: 0.07 (the kit's), or in a cell of one site 0.11, the least grid value at which the strip alone meets pSD.k (0.70 × 0.36 = 0.252 µm²; `vss_psd_over_edge` in `kuls/layout/gen.py`) | **every** cell, tapless or not, as every kit cell carries it over its whole width: in a row it merges with both neighbours' strips, so no neighbour's (a kit `sg13g2_fill_1`'s 0.62 × 0.36 = 0.223 µm², say) is left alone under pSD.k; beyond our edge the strip lies where every kit cell (and every KULS cell) has its own, so the longer reach adds no pSD in a row (`tests/test_row.py` measures the kit's GDS) |
| p-tap | Activ 0.30 high under each VSS rail (±0.15), in that pSD strip | kit-style substrate tie strip, contacts every 0.48 at x = (k + ½)·0.48 |
| n-tap | Activ 0.30 high under the VDD rail, inside the VDD well (from NW.e inside its left edge to the right edge) | kit-style well tie, contacts on the same 0.48 grid |
| VDDL NWell | its own island around the VDDL PMOS (MI1P, MI2P) and its tap | must stay **≥ NW.b1 = 1.80** of p-substrate from every VDD well: from ours, and from a kit neighbour's well that reaches up to **0.30** into our cell (`KIT_NW_REACH`: sg13g2_slgcp_1 on both sides, sg13g2_dlhq_1 and sg13g2_o21ai_1 on one; most kit cells 0.24; `tests/test_layout.py` measures it on the kit's GDS), so its left edge is at x ≥ 0.30 + 1.80 = **2.10** (same on the right in an MY placement, by symmetry of the argument: the cell's right side is our own VDD well) |

So the left **2.10** of a cell (zone L) holds no NWell in the band 1.75 … 5.81: only NMOS and routing go
there. The kit's DRC checks NW.b1 with the wells' *nets* (`nwell_nets.space(..., props_ne)`): the VDDL well
is a different net from the VDD well only because it is tied to VDDL, hence the tie rule below.

### Device rows (from the rules, per the frame)

| row | Activ y | limit from |
|---|---|---|
| NB (NMOS, bottom) | 0.48 … 1.44 (finger ≤ 0.96) | pSD.j 0.30 from the tap's pSD (0.18); NW.d 0.31 below the well (1.75) |
| PB (PMOS, bottom half of the band) | 2.06 … 3.42 (finger ≤ 1.36) | NW.c / pSD.i inside the well; pSD.c under the pSD edge 3.60 |
| PT / NT | mirror images of PB / NB about y = 3.78 | |
| VL (PMOS in the VDDL well) | from 2.06 up | as PB |

An NMOS finger wider than 0.96 does not fit a row: the generator splits the device into more fingers (LVS
compares the total W; the kit's LVS ignores ng). Fingers narrower than a contact (W < 0.30) get a "dogbone"
(Activ widened to 0.30 at the contacts, Gat.d from the gate).

## Tap policy (how each body is tied)

The policy as data is `kuls/layout/taps.py` (`POLICY`, by catalogue family); `kuls.signoff.ties` holds every
cell's extraction to it (`make lvs`, `make lvs-magic`), and its figures come from the rule table
(`build/venv/bin/python -m kuls.layout.taps` prints them; `tests/test_row.py` holds this page's to them).

**Every cell with devices ties all its bodies itself; the only tapless cells are the fills, which have no
Activ. The tap ties the substrate and the VDD well of the row it stands in, and no VDDL well: no shifter leaves
its VDDL well untied.**

- **Shifters** (tscwls, wls, and every later family with devices): p-tap strips under both VSS rails (full
  width, a contact every 0.48 to the rail: the substrate on VSS), an n-tap strip under the VDD rail (the VDD well
  on VDD), and an n-tap inside the cell's own VDDL well, on the Metal2 risers that carry VDDL from the stripes to
  the VDDL PMOS sources. When the VDDL PMOS are too tall for the tap to sit between them and the VDD rail (as in
  kuls_tscwls_x1, MI1P 2 × 1.225 µm), the VDDL well continues over the rail line (no Activ is under the rail
  there) and the tap sits just above the rail, its Metal1 M1.e = 0.22 from it. Why in the cell:
  - the substrate and VDD-well strips sit under the rails, where nothing else can go: they cost no site, as in
    every kit cell;
  - the VDDL well is an island that keeps NW.b1 = 1.80 from every VDD well, its own and a neighbour's reaching
    `KIT_NW_REACH` into the cell (zone L): it can reach no cell edge, so no tap cell beside it could tie it, and
    untied its PMOS bodies would float (the cell's own LVS sees them off VDDL). In the cell its tie costs no
    site: the tap lies within the x-span of the VDDL PMOS' Activ, inside the well they need anyway
    (`tests/test_row.py` measures it). A separate cell tying a VDDL well of its own would need **11 sites**
    (`vddl_tie_cell_sites`: its well NW.b1 from the wells reaching 0.30 into it from both sides, NW.a wide and
    holding an n-tie with NW.e around it), and the shifter's well would still not reach it.
- **kuls_tap** (2 sites, CLASS CORE WELLTAP): the p-tap strips under both VSS rails and the n-tap strip under the
  VDD rail of the frame, the VDD well running through it beyond both edges (as a kit cell's); no device, no VDDL
  well. Two sites: it was sized when every strip reached the kit's 0.07 beyond the edges, at which a site's
  strip stays under pSD.k; with the fills' 0.11 one site would meet it, but a one-site tap is a new cell and is
  not built. It ties
  the well and substrate of the row where it stands: a run of fills between two zone-L sides (two shifters whose
  VDDL sides face each other) holds a VDD-well segment that only a tap in it ties; the block places it by
  OpenROAD's tapcell.
- **kuls_fill_x1, kuls_fill_x2** (1 and 2 sites, CLASS CORE SPACER): tapless. Rails, both VDDL stripes, the VDD
  well band (0.24 beyond both edges, like a kit cell's) and its pSD run through, and the pSD strips under the
  VSS rails (kuls_fill_x1's reaching 0.11 beyond its edges: see "Wells and implants"); no Activ, no contact.
  Their well merges with the neighbours' tied wells, their substrate is the chip's. The strip is there for the
  neighbours: without it a kit `sg13g2_fill_1` placed between two of our fills (or between one and the row's
  end) keeps its own strip alone, 0.223 µm² < pSD.k.

**How far a tapless cell may be from a tap** (the kit's latch-up rules, `kuls.rules` `LU_*`, `lu_limits`):
LU.a (20.00 µm: P+ Activ in an NWell to an n-tie of that well; coded in the kit's maximal deck) and LU.b
(20.00 µm: N+ Activ to a substrate tie; in the kit's rule table, not coded in its deck) measure from device
Activ. A fill has none: **a fill may be any distance from a tap**, and no cell of the library with devices is
tapless, so no distance binds the block's tap pitch. Were a tapless cell with devices ever added, every one of
its P+ Activ would have to lie within LU.a of a tap's n-tie along the well and every N+ Activ within LU.b of a
p-tie: taps whose tie strips are at most 2 × min(LU.a, LU.b) = 40.00 µm apart edge to edge
(`tap_gap_limit_um`), and that cell would need its own DRC array at that distance (clean) and one site beyond
(failing LU.a). LU.c/LU.c1 and LU.d/LU.d1 (6.00 µm: a tie's Activ beyond its nearest contact) hold in every
strip of the frame: a contact every 0.48, so no tie Activ lies more than 0.55 beyond one
(`tie_contact_reach_um`; `tests/test_row.py` measures every cell's ties against it).

**LVS sees each tie.** The kit's LVS compares devices: for a cell without any (the tap, a fill, and the kit's
own sg13g2_fill_1) both of its netlists are empty after its alignment and it reports a mismatch. So
`kuls.signoff.ties` runs the kit's LVS deck files up to its device extraction (layers, derivations, the connect
statements: NWell–ntap–Cont, substrate–pwell–ptap–Cont, Cont–Metal1–…–Metal3) and reads which net each well and
the substrate are on; `make lvs` judges every cell so (a cell with devices: the kit's compare as well), and
`make lvs-magic` reads the same from Magic's extraction for a cell without devices (Netgen compares none).
`tests/test_row.py` extracts the tap alone and beside a fill and a shifter (substrate on VSS, VDD well on VDD,
VDDL well on VDDL), and a copy with the VDD tie's contacts removed fails both.

## Signal pins and routing grid

- Metal2 tracks run vertically at x = k·0.48 (offset 0), Metal1 tracks horizontally at y = k·0.42 (7.56 =
  18 tracks); the cell origin is on both grids.
- Signal pins are **Metal1 only** (pin 8/2 + label 8/25), each with ≥ 2 on-grid Metal2 access points (a Via1
  with its Metal1 enclosure inside the pin, and a router's Metal2 landing ≥ Mn.b from the cell's own Metal2).
  Internal Metal2 (and its Via1) is allowed and goes into the LEF as OBS; the cell uses Metal3 only for the
  VDDL stripes.
- A pin column that no Metal2 track crosses is widened onto the nearest track only over the heights where the
  widening keeps M1.b from every other net (in practice the row gap), so a pin between close neighbours keeps
  its access points without touching them; a pin column is widened toward the tracks on both its sides, so that
  the router reaches it from two Metal2 tracks. kuls_tscwls_x1: **A** is a Metal1 bar on the bottom gap's track
  (y = 1.68) running left into zone L; **X** is MB2P's and MB2N's drain column, the cell's last, widened left in
  the top gap and right over its whole run: the stick adds one site (`extra_sites`) so that the track right of X
  lies inside the cell and not on its edge.
  `make cells` writes the pins' rectangles (and the Metal2 that becomes OBS, the device placement and the
  generator's notes) to `build/<cell>/<cell>_layout.json`; `make pinaccess` writes the access points
  (`build/results/pinaccess_<cell>.json`); neither is restated here, so that this page cannot go stale.
- Metal2 of the cell crosses the VDD rail line at a few places (the VDDL risers on the VDDL PMOS source columns,
  and kuls_tscwls_x1's VIN, VZ, VC and VOB risers): a PDN via stack dropped on the VDD rail exactly there would
  be blocked by the OBS.

## Checks that hold the frame

- `make drc`: the kit deck on the cell alone and on two abutment arrays built by `kuls/layout/array.py`
  (copies side by side incl. MY, a mirrored MX row above, kit cells left and right of both rows, a kit MX row
  (VSS on top) under our bottom edge and a kit R0 row over our top edge).
- `tests/test_layout.py`: rails, stripes, labels, boundary, the NW.b1 distances (incl. a neighbour's well
  `KIT_NW_REACH` into either side, checked against the kit's GDS) and the pins' access points.
- The abutment arrays put the kit cell whose NWell reaches farthest toward us beside our cell on both sides.
- `make drc-mixed`: every shifter beside every other (kuls_shifters_arr_mixed), and every cell of the library,
  the row cells too, beside every other in both orders, abutted, with kuls_fill_x1, with kuls_fill_x2 and with
  the kit's `sg13g2_fill_1` between each two (the kit fill also ending the row, nothing beyond it; those rows
  between a band of kuls_fill_x1 and one of kuls_fill_x2, so that a kit fill stands beside, over and under our
  fills), in R0/MY and MX/R180 rows with kit cells on all four sides (kuls_row_arr_mixed).
