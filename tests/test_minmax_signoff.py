"""Least, greatest and worst values, and verdicts over several items, of the flow and the sign-off
(kuls/flow/*.py, kuls/signoff/*.py but indep*.py), taken by value and over every item, never by position.

Each least/greatest case feeds unequal inputs in several orders (tests/test_minmax.py's orders(): ascending,
descending, the extremes in the middle) and states the expected answer as a literal; each verdict over several
items (cells, steps, cases, pins, nets, wells, ports, files, layers, checks, kit cells) has exactly one item fail
while the rest pass -- that item first, in the middle and last -- and the aggregate must fail (and pass when none
fails). All inputs are synthetic: no external tool (make, ngspice, KLayout DRC/LVS, Magic, Netgen, OpenROAD) is run
-- KLayout's Python module draws the few small layouts --, and nothing under build/ is written.

Least / greatest / worst, by value:
- CI's per-cell steps: the step's exit code is the greatest of the cells' (kuls.flow.ci.run_per_cell);
- the XOR check: the closest kit cell printed is the one with the least XOR area (kuls.signoff.xor.main), and per
  kit cell the JSON's closest orientation is the one of least area (kuls.signoff.xor.compare);
- the pin access over the ORFS grid's placement phases: the fewest and the most points and where the fewest
  are (kuls.signoff.pinaccess.Cell.phase_sweep); the Metal2 landing's width, the greater of the minimum width and
  the cut with its enclosure (kuls.signoff.pinaccess.analyse);
- the pending list check: the catalogue VDDL nearest the number a reason quotes (kuls.signoff.figcheck
  .check_pending), whichever of the corner's points it is;
- the device comparison's width tolerance, 1 % of the greater of the CDL's width and 1e-9 um
  (kuls.signoff.pex.compare_devices);
- the report's Monte Carlo delay min / max columns (kuls.flow.report.mc_table).
Verdicts over several items, exactly one failing:
- CI: cells of a per-cell step, steps of the run (kuls.flow.ci.main); the issues' cases (kuls.flow.cases.main);
  the benchmark's complete cells (kuls.flow.benchmark.summary);
- the catalogue: a Verilog specify arc, a Liberty file of a corner's VDDL points, a key of a damage kind
  (kuls.flow.catalogue); a target's requirements (kuls.flow.targets.evaluate), a malformed target
  (kuls.flow.targets.load);
- sign-off: the XOR's kit cells and layers (whole cell and embedded copies); pins of the pin access and of OpenROAD's judgement; wells, substrate
  pieces, ports and tapless bodies of the ties (kuls.signoff.ties.judge); the Liberty files giving a pg_pin's USE
  (kuls.signoff.lefindep.liberty_pg_use); the layers of the LEF's OBS (kuls.signoff.lefcheck.check_geometry,
  kuls.signoff.lefindep.obs_cover); the device models of the PEX comparison; the nets of the capacitance
  check (kuls.signoff.capcheck.compare); Netgen's JSON keys and report spoilers (kuls.signoff.lvs_magic); the
  entries of a Liberty table (kuls.signoff.viewcheck.compare) and viewcheck's checks (kuls.signoff.viewcheck.main);
  the two Verilog models (kuls.signoff.vfunc.compare, check_row); lefcheck's finding kinds
  (kuls.signoff.lefcheck.main); in figcheck (kuls.signoff.figcheck): the sources a printed number must agree
  with, the numbers of a line, the documents, a Verilog arc and a Liberty VDDL point of its own reading of the
  pending list, and the two cells' vmin files of the comparison report's lowest-VDDL columns.
"""
from __future__ import annotations

import json
import shutil
import types
from pathlib import Path

import pytest

from kuls.flow import benchmark, cases, catalogue, ci, pending, report, targets
from kuls.signoff import (capcheck, figcheck, lefcheck, lefindep, lvs_magic, pex, pinaccess, ties, vfunc, viewcheck,
                          xor)
from kuls.layout import taps

from helpers import orders

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"
# exactly one item fails: which one (three items, or the first/middle/last of more)
WHERE = {"first": 0, "middle": 1, "last": 2}
# the kit's rules as tests/test_pinaccess.py states them (no deck read here)
PA_RULES = {"V1_a": 190, "V1_b": 220, "V1_c": 10, "V1_c1": 50, "Mn_a": 200, "Mn_b": 210, "Mn_c": 5, "M2_c1": 50}


# ============================================================================ CI: the per-cell step's exit code
def _per_cell(monkeypatch, tmp_path, codes: dict[str, int]) -> tuple[int, str]:
    """run_per_cell over the cells of `codes` (in that order), each `make` faked to exit with its code."""
    monkeypatch.setattr(ci, "step_cells", lambda target: list(codes))

    def call(cmd, cwd=None, stdout=None, stderr=None, stdin=None):
        cell = next(a for a in cmd if a.startswith("CELLS=")).removeprefix("CELLS=")
        stdout.write(f"fake make {cmd[2]} for {cell}\n")
        return codes[cell]
    monkeypatch.setattr(ci.subprocess, "call", call)
    log = tmp_path / "drc.log"
    rc = ci.run_per_cell("drc", log, 2)
    return rc, log.read_text()


@pytest.mark.parametrize("where", list(WHERE))
def test_per_cell_step_fails_when_exactly_one_cell_fails(monkeypatch, tmp_path, where):
    cells = ["kuls_a_x1", "kuls_b_x1", "kuls_c_x1"]
    codes = {c: (2 if i == WHERE[where] else 0) for i, c in enumerate(cells)}
    rc, log = _per_cell(monkeypatch, tmp_path, codes)
    assert rc == 2, (where, rc)
    for c in cells:       # every cell's output in the step's log, in turn
        assert f"==== drc CELLS={c}: exit {codes[c]}\nfake make drc for {c}\n" in log


# (codes of the cells in run order, the step's code): the greatest, wherever it sits
CODES = {**{k: (v, 4) for k, v in orders([0, 1, 4, 2]).items()},
         "two fail, greatest first": ([2, 1, 0, 0], 2), "two fail, greatest last": ([0, 0, 1, 2], 2),
         "two fail, greatest in the middle": ([1, 0, 2, 0], 2)}


@pytest.mark.parametrize("order", list(CODES))
def test_per_cell_step_code_is_the_greatest(monkeypatch, tmp_path, order):
    codes, want = CODES[order]
    rc, _ = _per_cell(monkeypatch, tmp_path, {f"kuls_c{i}_x1": c for i, c in enumerate(codes)})
    assert rc == want, (order, codes, rc)


def test_per_cell_step_passes_when_every_cell_passes(monkeypatch, tmp_path):
    rc, _ = _per_cell(monkeypatch, tmp_path, {"kuls_a_x1": 0, "kuls_b_x1": 0, "kuls_c_x1": 0})
    assert rc == 0


# ============================================================================ CI: the run over its steps
@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_ci_run_fails_when_exactly_one_step_fails(monkeypatch, tmp_path, where):
    steps = [("s-one", "first"), ("s-two", "second"), ("s-three", "third")]
    bad = steps[WHERE[where]][0] if where != "none" else None
    monkeypatch.setattr(ci, "ROOT", tmp_path)          # the run's logs go to tmp_path/build/ci
    monkeypatch.setattr(ci, "STEPS", steps)
    monkeypatch.setattr(ci, "run_step", lambda target, logdir, jobs: (target != bad, 0.1))
    monkeypatch.setattr(ci, "pending_list", lambda: ("PENDING: none", True))
    monkeypatch.setattr(ci, "tracked_changes", lambda: [])
    assert ci.main(["--cores", "1"]) == (0 if bad is None else 1), where


# ============================================================================ the issues' cases
@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_cases_step_fails_when_exactly_one_case_fails(monkeypatch, tmp_path, capsys, where):
    names = ["c-alpha", "c-beta", "c-gamma"]
    for n in names:
        (tmp_path / n).mkdir()
        (tmp_path / n / "run.sh").write_text("exit 0\n")
    bad = names[WHERE[where]] if where != "none" else None
    monkeypatch.setattr(cases, "run_case", lambda case: (3 if case.name == bad else 0, "", 0.0))
    rc = cases.main(["--dir", str(tmp_path)])
    assert rc == (0 if bad is None else 1), where
    out = capsys.readouterr().out
    for n in names:         # every case run, the failing one whatever its place
        assert f"case {n}: {'FAIL (exit 3)' if n == bad else 'PASS'}" in out


# ============================================================================ the benchmark's complete cells
@pytest.mark.parametrize("where", list(WHERE))
def test_benchmark_cell_with_one_failed_step_is_not_complete(where):
    def rows(bad):
        return [{"step": s, "ok": i != bad, "seconds": 10.0 * (i + 1)} for i, s in enumerate(("drc", "lvs", "xor"))]
    per_cell = {"kuls_a_x1": rows(WHERE[where]), "kuls_b_x1": rows(None)}
    s = benchmark.summary(per_cell, [], bound_s=3600.0)
    assert s["complete_cells"] == ["kuls_b_x1"] and s["complete_cell_mean_s"] == 60.0
    assert s["per_cell_s"] == {"kuls_a_x1": 60.0, "kuls_b_x1": 60.0}


# ============================================================================ the XOR check
def _main_xor(monkeypatch, tmp_path, capsys, closest: dict) -> str:
    res = {"cell": "kuls_case_x1", "kit_cells": len(closest), "equal": [], "embedded": [], "kit_cell_instances": [],
           "pass": True, "closest": closest}
    monkeypatch.setattr(xor, "compare", lambda gds, cell, kit=None, embedded=True: res)
    rc = xor.main(["--gds", str(tmp_path / "none.gds"), "--cell", "kuls_case_x1", "--json",
                   str(tmp_path / "xor.json")])
    assert rc == 0
    assert json.loads((tmp_path / "xor.json").read_text())["closest"] == closest
    return capsys.readouterr().out


AREAS = [3.5, 0.25, 7.75, 1.0, 12.0]          # least 0.25 um2 (sg13g2_k1), greatest 12.0 (sg13g2_k4)


@pytest.mark.parametrize("order", list(orders(AREAS)))
def test_xor_prints_the_kit_cell_of_least_area(monkeypatch, tmp_path, capsys, order):
    names = {3.5: "sg13g2_k0", 0.25: "sg13g2_k1", 7.75: "sg13g2_k2", 1.0: "sg13g2_k3", 12.0: "sg13g2_k4"}
    closest = {names[a]: {"orientation": o, "xor_um2": a, "per_layer_um2": {}}
               for a, o in zip(orders(AREAS)[order], ("R0", "MX", "MY", "R180", "R0"))}
    out = _main_xor(monkeypatch, tmp_path, capsys, closest)
    assert f"closest sg13g2_k1 {closest['sg13g2_k1']['orientation']} with 0.25 um2 of XOR" in out, out


# a small asymmetric cell (nm): no orientation but R0 maps it onto itself
OURS = {"Activ": [(100, 100, 500, 600)], "GatPoly": [(300, 50, 400, 1500)], "Metal1": [(1000, 2000, 1800, 3500)]}
BOUNDARY = (0, 0, 1920, 3780)
EXTRA = {"Activ": (1500, 100, 1600, 200), "GatPoly": (1500, 300, 1600, 400), "Metal1": (100, 3000, 200, 3100)}


def _layout(cells: dict[str, dict], path: Path, boundary: tuple = BOUNDARY) -> Path:
    """A GDS of cells {name: {layer: [boxes]}}, each with the PR boundary `boundary`."""
    import klayout.db as db
    L = xor.lefw.layer_map()
    ly = db.Layout()
    ly.dbu = 0.001
    for name, shapes in cells.items():
        c = ly.create_cell(name)
        c.shapes(ly.layer(*L["PR.boundary"])).insert(db.Box(*boundary))
        for lay, boxes in shapes.items():
            for b in boxes:
                c.shapes(ly.layer(*L[lay])).insert(db.Box(*b))
    ly.write(str(path))
    return path


def _oriented(shapes: dict, orient: str) -> dict:
    """The shapes in `orient` (xor.ORIENTS), moved so that the boundary's lower-left is on the origin; each
    orientation is its own inverse, so xor.compare taking the result in `orient` gives `shapes` back."""
    import klayout.db as db
    rot, mirror = xor.ORIENTS[orient]
    t = db.Trans(rot, mirror, 0, 0)
    b = db.Box(*BOUNDARY).transformed(t)
    t = db.Trans(-b.left, -b.bottom) * t
    return {lay: [tuple(getattr(db.Box(*x).transformed(t), k) for k in ("left", "bottom", "right", "top"))
                  for x in boxes] for lay, boxes in shapes.items()}


@pytest.mark.parametrize("orient", list(xor.ORIENTS))
@pytest.mark.parametrize("layer", xor.LAYERS)
def test_xor_closest_orientation_is_the_least_area(tmp_path, orient, layer):
    """A kit cell that is ours plus one 0.1 x 0.1 um box on one layer, in one orientation (first, middle or last
    of R0 MX MY R180): its closest orientation is that one with 0.01 um2 on that layer alone, not equal."""
    near = {k: v + ([EXTRA[layer]] if k == layer else []) for k, v in OURS.items()}
    ours = _layout({"kuls_case_x1": OURS}, tmp_path / "ours.gds")
    kit = _layout({"sg13g2_near_1": _oriented(near, orient)}, tmp_path / "kit.gds")
    res = xor.compare(ours, "kuls_case_x1", kit, embedded=False)
    c = res["closest"]["sg13g2_near_1"]
    assert c["orientation"] == orient and c["xor_um2"] == pytest.approx(0.01), c
    assert c["per_layer_um2"] == {k: pytest.approx(0.01 if k == layer else 0.0) for k in xor.LAYERS}, c
    assert res["equal"] == [] and res["pass"]


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_xor_fails_when_exactly_one_kit_cell_equals_ours(tmp_path, where):
    """Three kit cells (sorted: a, b, c), exactly one of them ours in MY; the others ours plus a box."""
    names = ["sg13g2_a_1", "sg13g2_b_1", "sg13g2_c_1"]
    near = {k: v + [EXTRA[k]] for k, v in OURS.items()}
    kit = {n: _oriented(OURS if where != "none" and i == WHERE[where] else near, "MY") for i, n in enumerate(names)}
    res = xor.compare(_layout({"kuls_case_x1": OURS}, tmp_path / "ours.gds"), "kuls_case_x1",
                      _layout(kit, tmp_path / "kit.gds"), embedded=False)
    if where == "none":
        assert res["equal"] == [] and res["pass"] is True
    else:
        assert res["equal"] == [{"kit_cell": names[WHERE[where]], "orientation": "MY"}] and res["pass"] is False


@pytest.mark.parametrize("dropped", [*xor.LAYERS, None])
def test_xor_embedded_copy_needs_every_layer(tmp_path, dropped):
    """Ours three sites wide (5.76 um) holding the kit cell's shapes at x = 1.92 um, less those of one layer (the
    first, middle or last of Activ GatPoly Metal1): a copy of the kit cell is found inside only with all three."""
    shift = {lay: [(x0 + 1920, y0, x1 + 1920, y1) for x0, y0, x1, y1 in boxes]
             for lay, boxes in OURS.items() if lay != dropped}
    ours = _layout({"kuls_case_x1": shift}, tmp_path / "ours.gds", (0, 0, 5760, 3780))
    res = xor.compare(ours, "kuls_case_x1", _layout({"sg13g2_k_1": OURS}, tmp_path / "kit.gds"))
    assert res["equal"] == []
    assert res["embedded"] == ([] if dropped else [{"kit_cell": "sg13g2_k_1", "orientation": "R0", "at_um": [1.92, 0.0]}])
    assert res["pass"] is bool(dropped)


# ============================================================================ pin access
def _pa_cell(pins: dict[str, str]) -> str:
    """A LEF like tests/cases/pinaccess/pa_two.lef with signal pins {name: 'two' | 'one'} on Metal1 tracks
    y = 1.26, 2.94, 4.62: 'two' spans the Metal2 tracks x = 0.48 and 0.96, 'one' is exactly one Via1 enclosure."""
    body = []
    for k, (name, kind) in enumerate(pins.items()):
        y = 1.26 + 1.68 * k
        x0 = 0.375 if kind == "two" else 0.855
        body.append(f"  PIN {name}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
                    f"        RECT {x0} {y - 0.145:.3f} 1.065 {y + 0.145:.3f} ;\n    END\n  END {name}\n")
    return ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nMACRO pa_case\n  CLASS CORE ;\n"
            "  ORIGIN 0 0 ;\n  FOREIGN pa_case 0 0 ;\n  SIZE 1.92 BY 7.56 ;\n  SYMMETRY X Y ;\n  SITE kuls_dh ;\n"
            + "".join(body) +
            "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER Metal1 ;\n"
            "        RECT 0 -0.22 1.92 0.22 ;\n        RECT 0 7.34 1.92 7.78 ;\n    END\n  END VSS\nEND pa_case\n\n"
            "END LIBRARY\n")


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_pin_access_fails_when_exactly_one_pin_has_one_point(where):
    pins = {p: ("one" if where != "none" and i == WHERE[where] else "two") for i, p in enumerate("ABC")}
    res = pinaccess.analyse(_pa_cell(pins), "pa_case", sweep=False, R=PA_RULES)
    assert {p: e["count"] for p, e in res["pins"].items()} == {p: 1 if k == "one" else 2 for p, k in pins.items()}
    assert {p: e["pass"] for p, e in res["pins"].items()} == {p: k == "two" for p, k in pins.items()}
    assert res["pass"] is (where == "none")


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_openroad_judgement_fails_when_exactly_one_pin_disagrees(where):
    two = [[0.48, 1.26], [0.96, 1.26]]
    pins = ["A", "B", "C"]
    res = {"cell": "c", "need": 2, "pass": True,
           "pins": {p: {"count": 2, "m2_tracks": 2, "points_um": two, "pass": True} for p in pins}}
    theirs = {p: (two[:1] if where != "none" and i == WHERE[where] else two) for i, p in enumerate(pins)}
    orr = {"ran": True, "configs": {"frame": {p: {"all": 5, "on_frame_grid": v} for p, v in theirs.items()}}}
    pinaccess.judge_openroad(res, orr, pins, 1)
    assert res["pass"] is (where == "none")
    assert {p: e["pass"] for p, e in res["pins"].items()} == {p: theirs[p] == two for p in pins}


@pytest.mark.parametrize("rule,value,count", [
    (None, None, 2),          # the kit's rules: Mn_a = 2 x (V1_a / 2 + Mn_c) = 0.20, the landing 0.21 from the OBS
    ("Mn_a", 240, 1),         # the minimum width the greater: a 0.24 landing, 0.19 from the OBS
    ("Mn_c", 25, 1),          # the via enclosure the greater: 2 x (0.095 + 0.025) = 0.24, the same
])
def test_metal2_landing_is_the_greater_of_width_and_enclosure(rule, value, count):
    """tests/cases/pinaccess/pa_m2_0p210.lef: an OBS Metal2 exactly Mn_b from the landing at x = 0.48 when it is
    0.20 wide. The landing is as wide as the greater of Mn_a and the cut plus Mn_c each side, whichever that is:
    0.02 wider, the point at x = 0.48 is lost."""
    R = dict(PA_RULES, **({rule: value} if rule else {}))
    text = (ROOT / "tests" / "cases" / "pinaccess" / "pa_m2_0p210.lef").read_text()
    res = pinaccess.analyse(text, "pa_m2_0p210", sweep=False, R=R)
    assert res["pins"]["A"]["count"] == count, (rule, res["pins"]["A"])


PHASE_COUNTS = [3, 1, 4, 2]      # access points at the four phases; fewest 1, most 4


@pytest.mark.parametrize("order", list(orders(PHASE_COUNTS)))
def test_phase_sweep_fewest_and_most_by_value(order):
    """A lattice whose four track phases (2 x 2 lattice steps) hold the counts in the given order: the sweep
    reports the fewest (1) and the most (4), and the phase of the fewest, wherever they sit."""
    import numpy as np
    counts = orders(PHASE_COUNTS)[order]
    phases = [(0, 0), (0, 1), (1, 0), (1, 1)]         # the sweep's own order: a outer, b inner
    ok = np.zeros((8, 2), dtype=bool)                  # ok[a::2, b::2] is 4 x 1: room for up to 4 points
    for (a, b), n in zip(phases, counts):
        ok[a::2, b][:n] = True
    c = pinaccess.Cell(_pa_cell({"A": "two"}), "pa_case", PA_RULES)
    grid = {"m2_x_pitch": 2 * pinaccess.STEP, "m2_x_offset": 0, "m1_y_pitch": 2 * pinaccess.STEP, "m1_y_offset": 0}
    s = c.phase_sweep("A", grid, (ok, 0, 0))
    at = phases[counts.index(1)]
    assert (s["min"], s["max"]) == (1, 4), (order, s)
    assert s["min_at_track_phase_nm"] == [at[0] * pinaccess.STEP, at[1] * pinaccess.STEP]


# ============================================================================ ties
PORTS = ["A", "X", "VDD", "VDDL", "VSS"]


def _reading(wells=("VDD", "VDDL", "VDD"), subs=("VSS", "VSS", "VSS"), labels=tuple(PORTS), tie_shapes=(2, 3)):
    B = ties.Body
    return ties.Reading(labels=list(labels),
                        bodies=[B("substrate", [0, 0, i + 1, 1], n) for i, n in enumerate(subs)]
                        + [B("well", [i, 0, i + 1, 1], n) for i, n in enumerate(wells)],
                        ties={"ntap": tie_shapes[0], "ptap": tie_shapes[1]})


def test_ties_hold_for_the_good_reading():
    assert ties.judge(_reading(), PORTS, taps.SHIFTER) == []


@pytest.mark.parametrize("where", list(WHERE))
def test_ties_fail_when_exactly_one_well_is_off_its_supply(where):
    """Four wells, each supply's well twice: one of them on VSS (first, second, last) leaves both supplies a well."""
    k = {"first": 0, "middle": 1, "last": 3}[where]
    wells = ["VDD", "VDDL", "VDDL", "VDD"]
    wells[k] = "VSS"
    assert ties.judge(_reading(wells=["VDD", "VDDL", "VDDL", "VDD"]), PORTS, taps.SHIFTER) == []
    faults = ties.judge(_reading(wells=wells), PORTS, taps.SHIFTER)
    assert faults == [f"well at [{k}, 0, {k + 1}, 1] is on VSS, not VDD or VDDL"], faults


@pytest.mark.parametrize("where", list(WHERE))
def test_ties_fail_when_exactly_one_substrate_piece_is_on_no_supply(where):
    subs = ["VSS", "VSS", "VSS"]
    subs[WHERE[where]] = None
    faults = ties.judge(_reading(subs=subs), PORTS, taps.SHIFTER)
    assert faults == [f"substrate at [0, 0, {WHERE[where] + 1}, 1] is on no supply, not VSS"], faults


@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_ties_fail_when_exactly_one_port_has_no_net(where):
    gone = {"first": "A", "middle": "VDD", "last": "VSS"}[where]
    faults = ties.judge(_reading(labels=[p for p in PORTS if p != gone]), PORTS, taps.SHIFTER)
    assert faults == [f"port {gone}: no net of the layout carries it"], faults


@pytest.mark.parametrize("where", list(WHERE))
def test_tapless_cell_fails_when_exactly_one_body_is_on_a_supply(where):
    wells = [None, None, None]
    wells[WHERE[where]] = "VDD"
    fill = taps.policy("kuls_fill_x1")
    assert fill.tapless
    assert ties.judge(_reading(wells=[None] * 3, subs=[None], tie_shapes=(0, 0)), PORTS, fill) == []
    faults = ties.judge(_reading(wells=wells, subs=[None], tie_shapes=(0, 0)), PORTS, fill)
    assert faults == [f"tapless cell: its well at [{WHERE[where]}, 0, {WHERE[where] + 1}, 1] is on VDD"], faults


# ============================================================================ LEF: the Liberty files' pg_pin USE
@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_pg_use_must_agree_in_every_liberty_file(tmp_path, where):
    """Three Liberty files of a cell (read in name order a, b, c): exactly one calling VSS a power pin is found."""
    for i, tag in enumerate("abc"):
        vss = "primary_power" if where != "none" and i == WHERE[where] else "primary_ground"
        (tmp_path / f"kuls_case_x1_{tag}.lib").write_text(
            f"library (kuls_case_x1_{tag}) {{\n  cell (kuls_case_x1) {{\n"
            f"    pg_pin (VDD) {{\n      pg_type : primary_power;\n    }}\n"
            f"    pg_pin (VSS) {{\n      pg_type : {vss};\n    }}\n  }}\n}}\n")
    uses, probs = lefindep.liberty_pg_use(tmp_path, "kuls_case_x1")
    if where == "none":
        assert (uses, probs) == ({"VDD": "POWER", "VSS": "GROUND"}, [])
    else:
        assert probs and all("pg_pin VSS" in p for p in probs), probs


# ============================================================================ LEF: OBS over the nine layers
OBS_LAYERS = lefindep.METALS + lefindep.VIAS          # Metal1 .. Metal5, Via1 .. Via4: the order both checks use


def _obs_case(tmp_path, moved: str | None) -> tuple[Path, Path, str]:
    """A cell with one 0.1 x 0.2 um box drawn on each of OBS_LAYERS, and a LEF whose OBS repeats them, except the
    box of layer `moved`, 1 um up (off its drawn shape)."""
    import klayout.db as db
    K, L = lefindep.kit_layers(), lefcheck.lefw.layer_map()
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("kuls_obs_x1")
    c.shapes(ly.layer(*L["PR.boundary"])).insert(db.Box(0, 0, 1920, 3780))
    obs = []
    for i, lay in enumerate(OBS_LAYERS):
        c.shapes(ly.layer(*K[lay + ".drawing"])).insert(db.Box(100 + 200 * i, 100, 200 + 200 * i, 300))
        dy = 1.0 if lay == moved else 0.0
        obs.append(f"    LAYER {lay} ;\n      RECT {0.1 + 0.2 * i:.3f} {0.1 + dy:.3f} {0.2 + 0.2 * i:.3f} {0.3 + dy:.3f} ;\n")
    gds = tmp_path / "kuls_obs_x1.gds"
    ly.write(str(gds))
    text = ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO kuls_obs_x1\n  CLASS CORE ;\n"
            f"  ORIGIN 0 0 ;\n  SIZE 1.92 BY 3.78 ;\n  SITE {lefcheck.lefw.SITE_NAME} ;\n  OBS\n{''.join(obs)}  END\n"
            "END kuls_obs_x1\n\nEND LIBRARY\n")
    lef = tmp_path / "kuls_obs_x1.lef"
    lef.write_text(text)
    return gds, lef, text


@pytest.mark.parametrize("moved", ["Metal1", "Metal5", "Via4", None])     # first, middle, last of the nine
def test_obs_off_its_drawing_on_exactly_one_layer_fails(tmp_path, moved):
    gds, lef, text = _obs_case(tmp_path, moved)
    geo = lefcheck.check_geometry(text, gds, "kuls_obs_x1")
    cover = lefindep.obs_cover(lef, gds, "kuls_obs_x1")
    if moved is None:
        assert geo == [] and cover == []
    else:
        assert len(geo) == 1 and geo[0].startswith("OBS RECT ") and f" on {moved} is not drawn" in geo[0], geo
        assert len(cover) == 2 and all(f.startswith(f"{moved}: ") for f in cover), cover


# ============================================================================ lefcheck's verdict
@pytest.mark.parametrize("kind", ["geometry", "ports", "regeneration", "obs_cover", "antenna", "schematic", "none"])
def test_lefcheck_fails_on_exactly_one_kind_of_finding(monkeypatch, tmp_path, kind):
    """The finding kinds in the order lefcheck gathers them (geometry first, the schematic reading last)."""
    def found(k):
        return [f"a {k} finding"] if k == kind else []
    monkeypatch.setattr(lefcheck, "check_geometry", lambda text, gds, cell: found("geometry"))
    monkeypatch.setattr(lefcheck, "check_ports", lambda text, cell, cdl: found("ports"))
    monkeypatch.setattr(lefcheck, "check_regen", lambda text, gds, cell: found("regeneration"))
    monkeypatch.setattr(lefcheck.lefindep, "check", lambda lef, gds, cell, cdl: {
        k: found(k) for k in ("obs_cover", "antenna", "schematic")})
    lef = tmp_path / "c.lef"
    lef.write_text("MACRO c\nEND c\n")
    rc = lefcheck.main(["--lef", str(lef), "--gds", str(tmp_path / "c.gds"), "--cell", "c", "--cdl",
                        str(tmp_path / "c.cdl"), "--json", str(tmp_path / "lefcheck.json")])
    assert rc == (0 if kind == "none" else 1)
    assert json.loads((tmp_path / "lefcheck.json").read_text())["pass"] is (kind == "none")


# ============================================================================ PEX: the device comparison
def _devs(widths_um: dict[str, float]) -> list[dict]:
    return [{"name": f"M{i}", "model": m, "nodes": ["d", "g", "s", "b"], "w": w * 1e-6, "l": 0.13e-6, "ng": 1,
             "m": 1.0} for i, (m, w) in enumerate(widths_um.items())]


CDL_W = {"sg13_hv_nmos": 1.0, "sg13_lv_nmos": 2.0, "sg13_lv_pmos": 4.0}     # sorted: hv_nmos, lv_nmos, lv_pmos


def test_pex_width_within_the_tolerance_passes():
    """0.5 % off on every model: inside 1 % of the CDL's width (the tolerance is of the greater of it and 1e-9)."""
    assert pex.compare_devices(_devs(CDL_W), _devs({m: w * 1.005 for m, w in CDL_W.items()}))["problems"] == []


@pytest.mark.parametrize("where", list(WHERE))
def test_pex_fails_when_exactly_one_model_is_off(where):
    bad = sorted(CDL_W)[WHERE[where]]
    probs = pex.compare_devices(_devs(CDL_W), _devs({m: w * (1.02 if m == bad else 1.0) for m, w in CDL_W.items()}))
    assert len(probs["problems"]) == 2 and all(p.startswith(f"{bad}") and "total W" in p for p in probs["problems"])


# ============================================================================ capcheck: one net out of the band
CAP_DEVS = ["M0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u", "M1 X A VDD VDD sg13_lv_pmos w=2u l=0.13u",
            "M2 n1 X VSS VSS sg13_lv_nmos w=3u l=0.13u"]
CAP_NETS = ["A", "VDD", "VSS", "X", "n1"]       # the rows' order (sorted by the kpex names)


def _capnet(top: str, caps_ff: dict[str, float]) -> str:
    return "\n".join([f".subckt {top} A X VDD VSS", *CAP_DEVS,
                      *(f"C{i} {n} 0 {c}f" for i, (n, c) in enumerate(caps_ff.items())), ".ends", ""])


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_capcheck_fails_on_exactly_one_net_out_of_the_band(where):
    ref = {n: 10.0 for n in CAP_NETS}
    bad = {"first": "A", "middle": "VSS", "last": "n1", "none": None}[where]
    kpex = {n: (3.0 if n == bad else 8.0) for n in CAP_NETS}         # ratio 0.3 on the bad net, 0.8 elsewhere
    r = capcheck.compare(_capnet("c__pex", kpex), "c__pex", _capnet("c", ref), "c")
    assert [row["pex"] for row in r["nets"]] == [[n] for n in CAP_NETS]
    assert capcheck.RATIO_LO <= r["total"]["ratio"] <= capcheck.RATIO_HI
    assert r["ok"] is (bad is None)
    assert [f.split(" ")[0] for f in r["faults"]] == ([] if bad is None else [bad]), r["faults"]


# ============================================================================ Netgen's verdict
GOOD_REPORT = "Netlists match uniquely.\nCell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n"


@pytest.mark.parametrize("key", ["properties", "badnets", "badelements"])
def test_netgen_json_fails_on_exactly_one_kind_of_error(key):
    top = "c"
    ok = {"name": [top, top], "devices": [[["p", 1]], [["p", 1]]], "properties": [], "badnets": [],
          "badelements": [], "pins": [["A", "X"], ["X", "A"]]}
    assert lvs_magic.judge(GOOD_REPORT, [ok], top) == ("match", [])
    v, why = lvs_magic.judge(GOOD_REPORT, [dict(ok, **{key: [["something"]]})], top)
    assert v == "mismatch" and len(why) == 1 and why[0].startswith(f"{key}: "), why


@pytest.mark.parametrize("spoiler", lvs_magic.SPOILERS)
def test_netgen_report_fails_on_each_spoiler(spoiler):
    v, why = lvs_magic.judge(GOOD_REPORT.replace("Cell pin lists are equivalent.", spoiler))
    assert v == "mismatch" and f"report says {spoiler!r}" in why, (spoiler, why)


# ============================================================================ viewcheck
LIB = """library (x) {
  time_unit : "1ns";
  cell (c) {
    area : 1.0;
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (tmpl) {
          index_1 ("0.1, 0.2, 0.3");
          values ("1.0, 2.0, 3.0");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("where", list(WHERE))
def test_liberty_compare_fails_on_exactly_one_table_entry(where):
    vals = ["1.0", "2.0", "3.0"]
    vals[WHERE[where]] = f"{float(vals[WHERE[where]]) * 1.02:g}"
    probs = viewcheck.compare(LIB, LIB.replace("1.0, 2.0, 3.0", ", ".join(vals)))
    assert len(probs) == 1 and f"cell_rise(tmpl)/values#0[{WHERE[where]}]" in probs[0], probs


CHECKS = ["liberty_compare", "sta_committed", "sta_regenerated", "verilog_regenerated", "verilog_function"]


@pytest.mark.parametrize("bad", [*CHECKS, None])
def test_viewcheck_fails_on_exactly_one_check(monkeypatch, tmp_path, capsys, bad):
    """viewcheck on copies of the committed views in tmp_path (its ROOT there), the Liberty compared with itself;
    exactly one of its checks made to fail: first (the Liberty comparison), in the middle, or last (the function)."""
    paths = viewcheck.committed_paths(CELL)
    d = tmp_path / "cells" / CELL
    d.mkdir(parents=True)
    shutil.copy(paths["lib"], d)
    shutil.copy(paths["v"], d)
    regen = tmp_path / "regen.lib"
    text = paths["lib"].read_text()
    regen.write_text(text.replace("  area :", "  dont_use : true;\n  area :", 1) if bad == "liberty_compare" else text)
    if bad == "verilog_regenerated":
        (d / paths["v"].name).write_text(paths["v"].read_text() + "// edited\n")
    monkeypatch.setattr(viewcheck, "ROOT", tmp_path)
    committed = d / paths["lib"].name
    monkeypatch.setattr(viewcheck, "sta_read", lambda p: ["Warning: x"] if (
        (bad == "sta_committed" and p == committed) or (bad == "sta_regenerated" and p == regen)) else [])
    monkeypatch.setattr(vfunc, "check", lambda cell, v, n=None: {
        "pass": bad != "verilog_function", "problems": ["wrong"] if bad == "verilog_function" else []})
    rc = viewcheck.main(["--cell", CELL, "--regen-lib", str(regen)])
    rep = json.loads((tmp_path / "build" / "results" / f"viewcheck_{CELL}.json").read_text())
    assert {k: v["pass"] for k, v in rep["checks"].items()} == {k: k != bad for k in CHECKS}
    assert rc == (0 if bad is None else 1) and rep["pass"] is (bad is None)


# ============================================================================ vfunc: two models
@pytest.mark.parametrize("bad", ["plain", "USE_POWER_PINS"])
def test_vfunc_fails_when_exactly_one_model_differs(bad):
    good = ["0", "1", "0", "1"]
    models = {"plain": good, "USE_POWER_PINS": good}
    models[bad] = ["0", "1", "1", "1"]
    probs = vfunc.compare([0.0, 1.2, 0.0, 1.2], models)
    assert probs == [f"Verilog ({bad}): X = 1 after A = 0 (state 2), the netlist gives 0"], probs


@pytest.mark.parametrize("bad", ["plain", "USE_POWER_PINS", None])
def test_vfunc_row_cell_fails_when_exactly_one_elaboration_warns(monkeypatch, tmp_path, bad):
    monkeypatch.setattr(vfunc.shutil, "which", lambda exe: f"/usr/bin/{exe}")

    def run(cmd, capture_output=True, text=True, timeout=None):
        tag = "USE_POWER_PINS" if "-DUSE_POWER_PINS" in cmd else "plain"
        return types.SimpleNamespace(returncode=0, stdout="", stderr="warning: port VSS unbound" if tag == bad else "")
    monkeypatch.setattr(vfunc.subprocess, "run", run)
    r = vfunc.check_row("kuls_fill_x1", tmp_path / "f.v", ["VDD", "VSS"], tmp_path / "w")
    assert r["pass"] is (bad is None)
    assert [p.split(")")[0] for p in r["problems"]] == ([] if bad is None else [f"Verilog ({bad}"]), r["problems"]


# ============================================================================ figcheck
def _doc(tmp_path, line: str) -> figcheck.Doc:
    (tmp_path / "d.md").write_text(line + "\n")
    return figcheck.Doc(tmp_path, "d.md")


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_figcheck_number_must_agree_with_every_source(tmp_path, where):
    values = [1.23, 1.23, 1.23]
    if where != "none":
        values[WHERE[where]] = 1.25
    doc = _doc(tmp_path, "1.23")
    doc.match(0, doc.line(0), [figcheck.N(values, "three sources")], "figure")
    assert (doc.failures == []) is (where == "none"), doc.failures
    assert doc.traced == (1 if where == "none" else 0)


@pytest.mark.parametrize("where", list(WHERE))
def test_figcheck_fails_on_exactly_one_unclaimed_number(tmp_path, where):
    nums = ["1.5", "2.5", "3.5"]
    doc = _doc(tmp_path, f"a {nums[0]} b {nums[1]} c {nums[2]}")
    for k, n in enumerate(nums):
        if k != WHERE[where]:
            s = doc.lines[0].index(n)
            doc.covered[0].append((s, s + len(n)))
    doc.finish()
    assert doc.failures == [f"d.md:1: number {nums[WHERE[where]]} traced to no source: "
                            f"'a 1.5 b 2.5 c 3.5'"], doc.failures


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_figcheck_fails_when_exactly_one_document_fails(monkeypatch, tmp_path, where):
    docs = []
    for i in range(3):
        d = _doc(tmp_path, f"doc {i}")
        if where != "none" and i == WHERE[where]:
            d.fail(0, "a figure off")
        docs.append(d)
    monkeypatch.setattr(figcheck, "documents", lambda root, results, only=None: docs)
    assert figcheck.main(["--root", str(tmp_path), "--json", str(tmp_path / "fc.json")]) == (0 if where == "none" else 1)
    assert json.loads((tmp_path / "fc.json").read_text())["pass"] is (where == "none")


PENDING_TREE = ROOT / "tests" / "cases" / "pending" / "tree"
VDDLS = [0.30, 0.40, 0.50, 0.60]


def _vtag(v: float) -> str:
    return f"0p{round(v * 100):02d}V"


def _tree_with_vddl_points(dst: Path, points: list[float], off: float | None) -> Path:
    """The pending case tree whose corner has the VDDL points `points` (in that order), a Liberty per point for
    each cell; the central cell's file of point `off` declares another VDDL (+0.05 V), so its row's reason quotes
    `off` ("has no voltage_map (VDDL, <off>)")."""
    shutil.copytree(PENDING_TREE, dst)
    cat = dst / "docs" / "catalogue.yaml"
    text = cat.read_text()
    assert "vddl_v: [0.40]" in text
    cat.write_text(text.replace("vddl_v: [0.40]", f"vddl_v: [{', '.join(f'{v:.2f}' for v in points)}]"))
    for cell in ("kuls_case_x1", "kuls_case_fill_x1"):
        src = dst / "cells" / cell / f"{cell}_typ_1p20V_0p40V_25C.lib"
        lib = src.read_text()
        src.unlink()
        for v in points:
            got = v + 0.05 if (cell == "kuls_case_x1" and v == off) else v
            (dst / "cells" / cell / f"{cell}_typ_1p20V_{_vtag(v)}_25C.lib").write_text(
                lib.replace("_0p40V_", f"_{_vtag(v)}_").replace("voltage_map (VDDL, 0.4)", f"voltage_map (VDDL, {got:g})"))
    return dst


@pytest.mark.parametrize("off", VDDLS)
@pytest.mark.parametrize("order", list(orders(VDDLS)))
def test_pending_reason_number_is_the_nearest_vddl_point(tmp_path, order, off):
    """The pending row of a corner one of whose Liberty files is not its VDDL point (first, middle or last of the
    corner's points, in every order) quotes that point; figcheck reads it as the point nearest the quoted number
    (the least distance), so the committed-style list passes, and its rows are exactly that one."""
    tree = _tree_with_vddl_points(tmp_path / "tree", orders(VDDLS)[order], off)
    rows = pending.generate(tree)
    assert [(r["id"], r["measured"]) for r in rows] == [
        ("liberty/kuls_case_x1/typ", f"not built: cells/kuls_case_x1/kuls_case_x1_typ_1p20V_{_vtag(off)}_25C.lib "
                                     f"has no voltage_map (VDDL, {off:g})")]
    (tree / pending.PENDING).write_text(pending.dump(rows))
    doc = figcheck.check_pending(tree)
    assert doc.failures == [], doc.failures


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_pending_specify_row_when_exactly_one_arc_is_missing(tmp_path, where):
    """The pending case tree with a family of three arcs, its Verilog lacking exactly one (first, middle, last):
    the catalogue owes a row naming that arc and figcheck, reading every arc its own way, agrees it is owed."""
    arcs = [("A", "X"), ("B", "X"), ("C", "X")]
    tree = tmp_path / "tree"
    shutil.copytree(PENDING_TREE, tree)
    cat = tree / "docs" / "catalogue.yaml"
    assert "arcs: [[A, X]]" in cat.read_text()
    cat.write_text(cat.read_text().replace("arcs: [[A, X]]", "arcs: [[A, X], [B, X], [C, X]]"))
    kept = [a for i, a in enumerate(arcs) if where == "none" or i != WHERE[where]]
    (tree / "cells" / "kuls_case_x1" / "kuls_case_x1.v").write_text(
        "`celldefine\nmodule kuls_case_x1 (input A, input B, input C, output X);\n  and (X, A, B, C);\n  specify\n"
        + "".join(f"    ({a} => {b}) = (1.0, 1.0);\n" for a, b in kept) + "  endspecify\nendmodule\n`endcelldefine\n")
    rows = pending.generate(tree)
    want = [] if where == "none" else [("view/kuls_case_x1/verilog", "not built: cells/kuls_case_x1/kuls_case_x1.v: "
                                        f"specify lacks arc(s) {'->'.join(arcs[WHERE[where]])}")]
    assert [(r["id"], r["measured"]) for r in rows] == want
    (tree / pending.PENDING).write_text(pending.dump(rows))
    assert figcheck.check_pending(tree).failures == []


COMPARE_FILES = ["reports/compare.md", "reports/results/compare.json", "reports/results/vmin_kuls_tscwls_x1.json",
                 "reports/results/vmin_kuls_wls_x1.json", "kuls/char/vmin.py"]


@pytest.mark.parametrize("case", ["tt_27C", "ss_27C", "sf_m25C_vddl-10pc_vdd+10pc"])    # the tt, ss, worst columns
@pytest.mark.parametrize("cell", ["kuls_tscwls_x1", "kuls_wls_x1", None])             # the cell, the reference
def test_compare_report_fails_when_exactly_one_vmin_file_has_another_corner(tmp_path, cell, case):
    """The comparison report's lowest-VDDL columns (tt, ss, worst) read from both cells' vmin files: exactly one
    file giving another corner for exactly one case fails that case, whichever file and column."""
    for rel in COMPARE_FILES:
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    if cell is not None:
        p = tmp_path / f"reports/results/vmin_{cell}.json"
        d = json.loads(p.read_text())
        assert d["cases"][case]["corner"] != "mos_ff"
        d["cases"][case]["corner"] = "mos_ff"
        p.write_text(json.dumps(d))
    said = [f for f in figcheck.check_compare(tmp_path).failures if "corner differs" in f]
    assert [f.split(": ")[1] for f in said] == ([] if cell is None else [case]), said


# ============================================================================ the catalogue and the targets
def test_catalogue_specify_names_the_one_missing_arc(tmp_path):
    family = {"arcs": [["A", "X"], ["B", "X"], ["C", "Y"]]}
    view = {"file": "cells/{cell}/{cell}.v", "check": "verilog_specify"}
    arcs = ["    (A => X) = (1.0, 1.0);\n", "    (B => X) = (1.0, 1.0);\n", "    (C => Y) = (1.0, 1.0);\n"]
    (tmp_path / "cells" / "c").mkdir(parents=True)
    for k in [*range(3), None]:
        body = "".join(a for i, a in enumerate(arcs) if i != k)
        (tmp_path / "cells" / "c" / "c.v").write_text(
            f"module c (A, B, C, X, Y);\n  specify\n{body}  endspecify\nendmodule\n")
        want = None if k is None else f"cells/c/c.v: specify lacks arc(s) {'->'.join(family['arcs'][k])}"
        assert catalogue.view_reason(tmp_path, "c", family, view) == want, k


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_catalogue_liberty_corner_names_the_one_wrong_vddl_point(tmp_path, where):
    corner = {"id": "typ", "vdd_v": 1.2, "temp_c": 25, "vddl_v": [0.3, 0.4, 0.5]}
    (tmp_path / "cells" / "c").mkdir(parents=True)
    for i, v in enumerate(corner["vddl_v"]):
        name = catalogue.liberty_name("c", corner, v)
        got = v + 0.05 if where != "none" and i == WHERE[where] else v
        (tmp_path / "cells" / "c" / name).write_text(
            f"library ({name[:-4]}) {{\n  nom_temperature : 25;\n  nom_voltage : 1.2;\n"
            f"  voltage_map (VDDL, {got:g});\n  cell (c) {{\n  }}\n}}\n")
    why = catalogue.liberty_reason(tmp_path, "c", corner)
    if where == "none":
        assert why is None
    else:
        v = corner["vddl_v"][WHERE[where]]
        assert why == f"cells/c/{catalogue.liberty_name('c', corner, v)} has no voltage_map (VDDL, {v})", why


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_target_not_met_when_exactly_one_requirement_is_not(tmp_path, where):
    req = {"netlist_kind": "pex", "resolution_v": 0.005, "cases.tt.spot_check_pass": True}
    data = {"schema": "kuls.case/1", "cell": "c", "netlist_kind": "pex", "resolution_v": 0.005,
            "cases": {"tt": {"spot_check_pass": True, "v": 0.25}}}
    if where != "none":
        key = list(req)[WHERE[where]]
        if key == "netlist_kind":
            data["netlist_kind"] = "schematic"
        elif key == "resolution_v":
            data["resolution_v"] = 0.01
        else:
            data["cases"]["tt"]["spot_check_pass"] = False
    (tmp_path / "r.json").write_text(json.dumps(data))
    t = {"id": "v", "cell": "c", "figure": "v", "file": "r.json", "schema": "kuls.case/1", "key": "cases.tt.v",
         "when_null": "none", "require": req, "compare": "<=", "limit": 0.3, "unit": "V", "scale": 1.0, "digits": 3,
         "step": 0.005, "make": "make v", "issue": 1}
    f = targets.evaluate(t, tmp_path)
    assert f.value == 0.25 and f.met is (where == "none"), f.measured
    if where != "none":
        assert f.measured.startswith("0.250 V; not accepted: ") and list(req)[WHERE[where]] in f.measured


@pytest.mark.parametrize("where", [*WHERE, "none"])
def test_targets_file_refused_when_exactly_one_target_is_malformed(tmp_path, where):
    import yaml
    ts = [{"id": f"t{i}", "cell": "c", "figure": "f", "file": "r.json", "schema": "s/1", "key": "v", "when_null": "-",
           "compare": "<=", "limit": 1.0, "scale": 1.0, "step": 0.1, "unit": "V", "digits": 1, "make": "make r",
           "issue": 1} for i in range(3)]
    if where != "none":
        ts[WHERE[where]]["compare"] = "<"
    (tmp_path / "docs").mkdir()
    (tmp_path / "docs" / "targets.yaml").write_text(yaml.safe_dump({"targets": ts}))
    if where == "none":
        assert [t["id"] for t in targets.load(tmp_path)] == ["t0", "t1", "t2"]
    else:
        with pytest.raises(targets.TargetError, match=f": t{WHERE[where]}: compare must be one of"):
            targets.load(tmp_path)


@pytest.mark.parametrize("where", list(WHERE))
def test_damage_kind_not_offered_when_exactly_one_key_misfits(monkeypatch, where):
    """A damage kind of three keys for the central cell, exactly one of which leaves the layout unchanged."""
    from kuls.layout import damage
    keys = [f"minmax_{where}_{i}" for i in range(3)]        # fresh names: the trials are cached per key
    for i, k in enumerate(keys):
        monkeypatch.setitem(damage.DAMAGES, k, (lambda g: g) if i == WHERE[where] else damage.DAMAGES["no_contact"])
    why = catalogue.damage_reason(ROOT, CELL, {"keys": keys, "function": "DAMAGES"}, "tests/test_minmax_signoff.py")
    assert why == f"damage {keys[WHERE[where]]} leaves {CELL} unchanged", why


def test_damage_kind_offered_when_every_key_applies(monkeypatch):
    """The same three keys all applying: offered, and used by a test (this module imports kuls.layout.damage, names
    the cell and uses damage.DAMAGES)."""
    from kuls.layout import damage
    keys = [f"minmax_all_{i}" for i in range(3)]
    for k in keys:
        monkeypatch.setitem(damage.DAMAGES, k, damage.DAMAGES["no_contact"])
    assert catalogue.damage_reason(ROOT, CELL, {"keys": keys, "function": "DAMAGES"},
                                   "tests/test_minmax_signoff.py") is None


# ============================================================================ the report's Monte Carlo table
def test_report_mc_table_min_and_max_columns(tmp_path):
    res = tmp_path / "reports" / "results"
    res.mkdir(parents=True)
    (res / "mc_c_tt_0p30.json").write_text(json.dumps({
        "runs": 20, "seed": 1, "converted": 20,
        "delay_s": {"mean": 4.0e-9, "sigma": 0.5e-9, "min": 1.5e-9, "max": 9.9e-9},
        "static_w": {"median": 1.0e-9, "p95": 2.0e-9, "max": 3.0e-9}}))
    rows = [r for r in report.mc_table("c", tmp_path) if r.startswith("| mos_tt")]
    assert rows == ["| mos_tt, 27 °C, VDD 1.2 V, VDDL 0.30 V | 20 (1..20) | 20 | 4.00 / 0.50 / 1.50 / 9.90 | "
                    "1.000 / 2.000 / 3.000 |"], rows
