# Committed results

Short JSON files the figure targets (docs/targets.yaml) are read from; `make pending` and `make report` read them
(kuls/flow/targets.py), nothing here is typed in. A file that is missing is a pending row "not measured yet"; a
file of another schema or cell, or without a key a target reads, stops `make pending` with an error.

| file | written by | schema | keys read |
|---|---|---|---|
| `vmin_<cell>.json` | `make vmin` | `kuls.vmin/2` | `cell`, `netlist_kind` (`pex`), `resolution_v` (0.005), `cases.<case>.lowest_vddl_nominal_v` (null: did not convert at the top of the range), `cases.<case>.lowest_vddl_applied_v`, `cases.<case>.spot_check_pass` for `<case>` in `tt_27C`, `ss_27C`, `sf_m25C_vddl-10pc_vdd+10pc` |
| `mc_<cell>_tt_0p30.json`, `mc_<cell>_sf_0p35.json` | `make mc` | `kuls.mc/2` | `cell`, `runs` (200 / 50), `seed`, `converted`, `static_w.max`, `static_w.p95`, `static_w.median` (`static_w` null when the run did not measure static power) |
| `bench_<cell>_mos_tt.json` | `make bench` (copy of `build/results/bench_<cell>_mos_tt.json`) | `kuls.bench/1` | `cell`, `netlist_kind` (`pex`), `corner` (`mos_tt`), `temp_c` (27.0), `figures.vdd_v` (1.2), `figures.vddl_v` (0.4), `judge.pass` (true), `figures.delay_s`, `figures.energy_j`, `figures.static_w` |
| `compare.json` | `make compare` (`make compare-vmin` re-reads the vmin files only) | `kuls.compare/1` | `cell` (`kuls_tscwls_x1`), `reference` (`kuls_wls_x1`), `netlist_kind` (`pex`), `setup.corner` (`mos_tt`), `setup.temp_c` (27.0), `setup.vdd` (1.2), `points.<p>.vddl_v`, `points.<p>.cells.<cell>.judge.pass` (true, both cells), `points.<p>.edp_ratio` (TSCWLS EDP / WLS EDP; null when a cell did not convert) for `<p>` in `vddl_0p30`, `vddl_0p40`, `vddl_0p60`; every number of `reports/compare.md` |
| `block_lsbus4.json` | `make block` (step record; commit it) | `kuls.block.signoff/2` | read by `tests/test_block_signoff.py`, not by the targets: `cells`, `views`, `view_libs` (each shifter cell and its own views), `logs` (per flow step, the Liberty files and corner read, the files sourced after the SDC, OpenRCX rules and model index), `liberty_headers` (library name and nominal PVT of each file read), `flow_sdc` (6_final.sdc as the flow wrote it), `sta` (OpenSTA on the routed design: libraries, corners, ports, worst slacks, worst check and violators per kind, `peak` slew/capacitance/fanout), `flow_metrics` (the flow's finish metrics), `placement` (which cell sits where: routed DEF, ODB, merged GDS), `signoff` (route, kit DRC, kit LVS per cell, VDDL: their figures and verdicts) |

| `sizing_<cell>.json` | `make sizing` (summary of `build/sizing/<cell>/search.json`) | `kuls.sizing-summary/1` | not a target: every number of `reports/sizing_<cell>.md` (`make sizing-report` rewrites the report from it) |

The width is read from the committed LEF (`cells/<cell>/<cell>.lef`: the MACRO's SIZE over its SITE's width).
tests/cases/pending/results/ holds one example of each shape (test cases, not measurements).

`make figcheck` (kuls/signoff/figcheck.py) traces every number printed in `reports/*.md`, `cells/*/datasheet.md`
and `docs/pending.yaml` to these files, the committed views and `build/results/` (bench, pin access), with its
own reading of each; a number it cannot trace fails it.
