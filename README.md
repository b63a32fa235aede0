# KULS — level shifters and companion cells for IHP SG13G2

KULS synthesises standard cells for the IHP SG13G2 open PDK from two sources per cell: an Hdl21 netlist and a
stick diagram held as data. KLayout (`klayout.db`) turns the sticks into layout with every width, spacing and
enclosure read from a rule table built from the kit's own DRC deck, under the kit's rule names. The first cell is
`kuls_tscwls_x1`, a two-stage controlled Wilson current-mirror level shifter that takes a signal from a supply far
below 1.2 V (VDDL) to 1.2 V sg13g2_stdcell logic.

## On a fresh machine

Build the library (tool environments from PyPI, schematics, layout, extraction, characterisation, views):

    make library

Run the sign-off and the tests (what CI runs, through `.ci/run`):

    make test

Both need `PDK_ROOT` (default `/opt/pdk`) holding `ihp-sg13g2`, and KLayout, Magic, Netgen, ngspice, OpenROAD,
OpenSTA and Yosys on PATH, with OpenROAD-flow-scripts in `FLOW_HOME`. `NUM_CORES` (default 2) bounds every
parallel step.

## Where things are

- `cells/<cell>/` — one folder per cell: Hdl21 source, stick diagram, CDL and SPICE schematics, LEF, Liberty,
  Verilog, datasheet.
- `kuls/` — one package per concern: `rules` (the kit's DRC values), `circuits` (Hdl21), `sticks`, `layout`,
  `views`, `char` (ngspice benches and characterisation), `signoff` (DRC, LVS, PEX, pin access, XOR), `block`
  (OpenROAD-flow-scripts block), `flow` (the CI run and the pending list).
- `block/` — the demonstration block; `docs/` — the frame, naming and tap policy every cell follows, the
  catalogue and the figure targets; `reports/` — short reports; `reports/results/` — the committed results the
  targets are read from (`make vmin`, `make mc`, `make bench`).

## The pending list

`docs/pending.yaml` is the one list of what is not done, printed first and last by every CI run. It is generated,
never edited: one row per item of `docs/catalogue.yaml` (every cell, view, Liberty corner, damage kind and block
use the library owes) that is not built, and one per target of `docs/targets.yaml` not met, with the value
measured and the result file it was read from (a missing result is "not measured yet"). How "built" is decided
for each kind of item is written in the catalogue; `kuls/flow/catalogue.py` and `kuls/flow/targets.py` read it.

    make pending     # regenerate docs/pending.yaml and print it; commit the file with the change that moved it
    make release     # refuses while a row remains, or while docs/pending.yaml differs from its regeneration,
                     # or holds fewer rows than an independent reading of the catalogue and results owes

The report's table of figures against targets comes from the same evaluation. `make figcheck` (a CI step)
traces every number printed in `reports/*.md`, `cells/*/datasheet.md` and `docs/pending.yaml` to the result
file or view it comes from, with its own reading of both (kuls/signoff/figcheck.py), so that a writer that
prints a figure wrong fails CI even when every view was regenerated with it.

Make targets: `netlists cells drc lvs lvs-magic pex bench mc-ci vmin-check char views lef lefcheck viewcheck
indep indep-bench pinaccess figcheck xor block report` (each a CI step or a view), `mc` (local-mismatch Monte Carlo:
`MC_CASE` tt_0p30 / sf_0p35, `MC_RUNS`, `MC_SEED`), `vmin` (lowest converting VDDL at tt, ss and the worst corner,
by bisection to 5 mV with a spot check above it), `sizing` (the seeded sizing search on the schematic),
`benchmark` (speed of the library rebuild), `pending` (regenerate the pending list) and `release` (refused while
the list holds a row or is stale). `bench`, `vmin` and `mc` write their short figures to `reports/results/`
(committed) and every point or sample to `build/results/`; `mc-ci` and `vmin-check` are CI's gates on them.
