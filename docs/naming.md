# Cell names

`kuls_<function>_x<n>` — lower case, the `kuls_` prefix keeps every cell apart from the kit's `sg13g2_`
cells in a mixed netlist. docs/catalogue.yaml lists every cell the library owes under these names.

| part | meaning | examples |
|---|---|---|
| `kuls_` | library prefix | |
| `<function>` | circuit, as the paper names it | see the table below |
| `_x<n>` | output drive, 1 = comparable to the kit's `_1` cells; for fill and decap cells the width in sites (as the kit's `sg13g2_fill_1` ... `_8`) | `_x1`, `_x2`, `_x4`, `_x8` |

Cells without an output to size and of one width only (tap, tie, antenna) have no `_x<n>`.

| function | cell | pins |
|---|---|---|
| `tscwls` | two-stage controlled Wilson current-mirror level shifter | A, X |
| `tscwls_en` | TSCWLS with an enable input | A, EN, X |
| `wls` | Wilson current-mirror level shifter (the paper's reference) | A, X |
| `cls` | cross-coupled half-latch level shifter | A, X |
| `tap` | double-height tap: substrate and both wells | — |
| `fill` | fill | — |
| `decap` | decoupling capacitor | — |
| `tiehi`, `tielo` | tie-high, tie-low | L_HI, L_LO (as the kit's) |
| `antenna` | antenna diode | A (as the kit's `sg13g2_antennanp`) |
| `spare_nand2`, `spare_nor2` | spare gates on VDD | A, B, Y (as the kit's `nand2`/`nor2`) |

Pins: `A` data input (low domain for shifters), `X` output, `VDD` 1.2 V supply, `VDDL` low supply, `VSS`.

## Port order

The order of a cell's ports on its `.SUBCKT` line (CDL and SPICE) is part of its interface: every netlist that
instantiates the cell by position (the SPICE benches, the block's CDL) joins its n-th net to the n-th port. It is
fixed for every cell: **signal inputs (alphabetical), then signal outputs (alphabetical), then the supplies VDD
VDDL VSS** (those the cell has), e.g. `kuls_tscwls_x1 A X VDD VDDL VSS`, `kuls_tap VDD VDDL VSS`. Both LVS paths
pair pins by name and would match a schematic with two ports exchanged, so each also holds the schematic's subckt
line against this order read from the layout's own extraction (kuls/signoff/ports.py: a pin named as a supply is
one, a signal pin on a source or drain is an output, one on gates only an input): any exchange is a mismatch.
Internal nets of a shifter keep the paper's names (VINB, VM, VN, VC, VZ, VOB) and devices its MC1..MC7.
Liberty files: `<cell>_<corner>_<VDD>V_<VDDL>V_<temp>C.lib`, e.g. `kuls_tscwls_x1_typ_1p20V_0p40V_27C.lib`; a
temperature below zero is written `m40C`, as the kit does (`sg13g2_stdcell_fast_1p32V_m40C.lib`).
