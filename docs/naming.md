# Cell names

`kuls_<function>_x<drive>` — lower case, the `kuls_` prefix keeps every cell apart from the kit's `sg13g2_`
cells in a mixed netlist.

| part | meaning | examples |
|---|---|---|
| `kuls_` | library prefix | |
| `<function>` | circuit, as the paper names it | `tscwls` two-stage controlled Wilson current-mirror level shifter; later `wls` (Wilson mirror), `cls` (cross-coupled half-latch), `tap`, `fill`, `decap`, `tiehi`, `tielo` |
| `_x<drive>` | output drive, 1 = comparable to the kit's `_1` cells | `_x1`, `_x2`, `_x4` |

Pins: `A` data input (low domain for shifters), `X` output, `VDD` 1.2 V supply, `VDDL` low supply, `VSS`.
Internal nets of a shifter keep the paper's names (VINB, VM, VN, VC, VZ, VOB) and devices its MC1..MC7.
Liberty files: `<cell>_<corner>_<VDD>V_<VDDL>V_<temp>C.lib`, e.g. `kuls_tscwls_x1_typ_1p20V_0p40V_27C.lib`.
