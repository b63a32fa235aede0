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

`NUM_CORES` (default 2) bounds every parallel step. Both commands need the prerequisites below.

`make library` makes each view only when it is missing or older than what it is made from: a second `make library`
does nothing (`make -q library` exits 0 when all is up to date), and a change to one cell's source rebuilds that
cell's views only, and those of the cells that load it (kuls_tscwls_x2 loads kuls_tscwls_x1's sizes and sticks): its
stick diagram, its GDS and all made from it; its Hdl21 source, its netlists first. A change to a generator
(`kuls/layout`, `kuls/char`, ...) rebuilds its stage for every cell. Every view is remade when any file its
writer reads changes: its code (the package `__init__` files too), the catalogue (a LEF's MACRO CLASS is the
cell's family), the kit's files (rule decks, LVS deck files, ngspice models) and, for a report, every result file
docs/targets.yaml names for its cell (the compare and drive records as much as the bench).
tests/test_make.py runs each library file's own recipe (as `make -n` prints it, its output redirected) under
`strace -f` and holds every project or kit file it or a tool it starts opened against what make says the file is
made from. **Not run so:** the recipes that take minutes -- the extraction (klayout-pex), the benches and a
shifter's characterisation (ngspice), the pin-access record (OpenROAD) -- are held only to what their Python
modules import; their prerequisites beyond that (the kit's ngspice models, the extraction's inputs) are listed by
hand, so a file one of those tools reads and the list misses would not remake them. `make -q FILE` says whether one file is out of
date (GNU make's `make -n` plan stops at a step that writes several files, such as the GDS and its layout summary,
without listing what follows it); `make -B library` rebuilds everything (the vmin records included). The sign-off
targets CI runs (`drc`, `lvs`, ... `block`) run every time.

### Prerequisites

A fresh machine must have (`.ci/run` checks the tools and the kit before it starts):

- **Tools on PATH**: `klayout`, `magic`, `netgen`, `ngspice`, `openroad`, `sta` (OpenSTA), `yosys`, `iverilog`
  and `vvp`, `strace` (tests/test_make.py traces the view writers), GNU `make` 4.3 or newer (grouped targets `&:`; the Makefile stops on an older one), `git` and
  `bash`. Known to work: KLayout 0.30.8, Magic 8.3.629, Netgen 1.5.321, ngspice 45, OpenSTA 3.1.0, Yosys 0.69,
  Icarus Verilog 13.0, GNU make 4.4.1.
- **The kit**: `PDK_ROOT` (default `/opt/pdk`) holding `ihp-sg13g2` (KLayout DRC/LVS decks, ngspice models,
  Magic and Netgen setups, sg13g2_stdcell views). The Makefile sets `PDK=ihp-sg13g2`.
- **OpenROAD-flow-scripts**: `FLOW_HOME` (default `/opt/orfs/flow`), its `flow/` folder with the ihp-sg13g2
  platform (the demonstration block, the pin-access check's track grid).
- **`$PYTHON_EXE`** (default `/opt/eda/bin/python3`): a Python whose `klayout` module imports, with numpy and
  PyYAML. The main environment is made from it, with its site packages.
- **Python 3.12** for klayout-pex: `$PYENV_ROOT/versions/3.12.1/bin/python` (default `PYENV_ROOT=/root/.pyenv`;
  or `make PY312=/path/to/python3.12`), with `venv` and `ensurepip`; and a `python3` (`PYTHON3`, 3.10 or newer)
  for the Hdl21 environment.
- **A package index** (PyPI, or a mirror pip is configured for) for the pinned versions in `requirements/*.txt`.

`make setup` (run first by `make library` and `make test`) creates the three tool environments under `build/`:

| environment | made from | installs |
|---|---|---|
| `build/venv` | `$PYTHON_EXE -m venv --system-site-packages` | `requirements/main.txt` (pytest) |
| `build/venv-hdl21` | `python3 -m venv` | `requirements/hdl21.txt` (hdl21, ihp-hdl21) |
| `build/venv-kpex` | Python 3.12 `-m venv` | `requirements/kpex.txt` (klayout-pex) |

Each is stamped in `build/setup/<environment>.ok`, remade when its list changes; it installs only when the
environment lacks a pinned version (checked offline against what is installed), so a fresh checkout of the
same lists reinstalls nothing.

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

Every post-layout figure stands on klayout-pex's netlist, whose capacitance `capcheck` reads a second way: Magic
extracts the same GDS (every capacitor, coupling included), the nets of the two are paired by the devices on them,
and each net's capacitance and the total must lie within 0.55..1.10 times Magic's (kpex gives 0.68..0.92 of
Magic's on every net of every shifter; half or twice any net's falls outside: kuls/signoff/capcheck.py).

Both LVS paths (`lvs`: the kit's KLayout deck; `lvs-magic`: Magic and Netgen) pair pins by name; each also holds
the schematic's `.SUBCKT` port order against the library's interface order read from the layout (inputs,
outputs, then VDD VDDL VSS: docs/naming.md), so two exchanged ports fail both. Sizes: the KLayout path compares W
and L exactly, Netgen within the kit setup's 1 %; tests hold each path one grid step (0.005 um) past its tolerance
on both sides.

Make targets: `netlists cells drc drc-mixed lvs lvs-magic pex capcheck bench bench-check drive drive-check mc-ci vmin-check
char views lef lefcheck viewcheck indep indep-bench compare compare-check pinaccess figcheck xor block report cases`
(each a CI step or a view; `cases` runs the issues' cases, `../shared/cases/*/run.sh`, every one of which must exit 0; `CELLS=<cell> ...` limits any of them to some cells; the steps that simulate a
shifter's A -> X run on the shifters only (`SHIFTERS`), not on the row cells kuls_tap, kuls_fill_x1 and
kuls_fill_x2 (`ROW_CELLS`: no device, their Liberty from their extraction's operating point, their LVS the ties
check of docs/frame.md); `drc-mixed` is the array of every shifter beside every other and the array of every cell
beside every other, abutted and with each fill (ours, and the kit's sg13g2_fill_1) between, `drive` each xN into N x 100 fF against its x1, `compare`
TSCWLS x1 against WLS x1 on one bench: `reports/compare.md`), `mc` (local-mismatch Monte Carlo:
`MC_CASE` tt_0p30 / sf_0p35, `MC_RUNS`, `MC_SEED`), `vmin` (lowest converting VDDL at tt, ss and the worst corner,
by bisection to 5 mV with a spot check above it), `sizing` (the seeded sizing search on the schematic),
`benchmark` (CI's cost per cell and per step against the 60-minute bound, `build/results/benchmark.json`;
`BENCHMARK_ARGS=--library` also times each cell's library build), `pending` (regenerate the pending list) and
`release` (refused while the list holds a row or is stale). `bench`, `vmin` and `mc` write their short figures to
`reports/results/` (committed) and every point or sample to `build/results/`; `bench-check`, `drive-check`,
`compare-check`, `mc-ci` and `vmin-check` are CI's gates on them (CI never writes a committed file: the run fails
if a step changed one).

## Least and greatest values

Every least or greatest value the library judges, reports or writes is taken by value, never by position, and
every check over several items (cells, corners, steps, pins, nets, points, samples) fails when exactly one item
fails, wherever it stands. The tests feed each unequal inputs ascending, descending and with the extremes in the
middle, and each aggregate one failing item first, in the middle and last, with the answer stated as a literal:
- tests/test_minmax.py: the Monte Carlo delay min/max and static max, the Verilog specify min:typ:max, the
  Liberty limits and input_voltage_range, the lowest converting VDDL, the bench's worst output levels, the
  block's worst check and peak slew, the fewest pin access points, the core margin, the sizing ranking and the
  independent check's expected limits;
- tests/test_minmax_signoff.py: CI's per-cell steps (the step's exit code is the greatest of its cells') and CI's
  verdict over its steps and over the issues' cases, the XOR check's closest kit cell and orientation, the pin
  access sweep, the tie, LEF, capacitance, LVS, Liberty-view, Verilog and figure checks over their items, the
  catalogue's and targets' checks, the report's Monte Carlo columns;
- tests/test_minmax_indep.py: the independent Liberty check -- A's expected capacitance (the larger of the rise
  and fall means, on means that differ), each entry type's worst agreement, the table and limit wrong values, the
  range ends and spot points, the verdicts over checks -- and the independent bench's;
- tests/test_minmax_more.py: the block's judges (instances, nets, rows, tap ends and gaps, steps), the bench,
  drive (over the runs of either record), compare, Monte Carlo, vmin and sizing verdicts and costs, the characteriser's first crossings and
  leakage figures, the Liberty writer's refusals;
- tests/test_block.py: the block's PDN holds one voltage domain and one ring (a second one before or after
  the right one fails);
- tests/test_minmax_loops.py: every loop target of mk/*.mk over several cells (`make drc`, `viewcheck`,
  `capcheck`, ...) and drc-mixed over its two arrays fail when one cell (array) fails.

## The feedback cut: what fails it, and where the duty-cycle test stops

The brief asks that cutting the feedback from the inverted output to the mirror's series device (VOB -> MC5's
gate, `kuls.layout.damage.cut_feedback`) fail both LVS and the duty-cycle test. **Only the LVS half holds for
every cut.** Both LVS paths fail every cut copy (tests/test_drc_lvs.py, tests/test_lvs_magic.py, and the
extraction's own LVS). The duty-cycle test (the paper's bench, duty in 0.45..0.55) fails the cut only while the
cut gate sits high: MC5's gate is then a net of its own, and its level decides what the cell does
(tests/test_feedback_cut.py, kuls_tscwls_x1 and x2, extracted, mos_tt, VDDL 0.4 V):

| MC5's cut gate | the cell | duty-cycle test | static power (intact 0.70 nW; limit static-tt 1 nW) |
|---|---|---|---|
| at VDD (MC5 off) | the mirror never charges VC: X never switches | fails | — |
| at 0.6 V or above | X's high phase stretches (duty 0.555 at 0.6 V) | fails | — |
| below about 0.6 V, or floating | converts: MC5 always (partly) on, the uncontrolled Wilson mirror | **passes** | 7.8 nW at 0.59 V, 65 nW at 0.4 V |
| at VSS (MC5 fully on) | converts, duty 0.500, delay 9.70 ns (intact 9.62 ns) | **passes** | 1355 nW, about 1900 times the intact cell's |

A floating gate sits where its charge puts it; ngspice's DC solution put it low enough that the copy converted
(duty 0.513, delay 15.9 ns, 19.9 nW). So where the cut gate sits low the duty-cycle test does not catch the
damage, and the static-power gate stands in for it: at every level tried (VSS, 0.3 V, 0.6 V, VDD and floating)
the cut copy fails the duty-cycle test or exceeds the static-tt limit of 1 nW (the smallest static power seen
while it still converts, 7.8 nW, is about 8 times the limit). Which of the two fails depends on the level.
