"""Least / greatest values and aggregate verdicts in kuls/block, kuls/char and kuls/views not covered by
tests/test_minmax.py (README "Least and greatest values"; issue 20).

Two kinds of case, all on synthetic inputs (no simulator, no flow run):
- a least or greatest value the library judges, reports or writes is fed unequal inputs in several orders
  (ascending, descending, extremes in the middle, or the two members of a pair swapped), with the expected
  answer stated as a literal, so that min and max exchanged, or a value taken by position, fails;
- a check over several items (cells, corners, instances, pins, rows, spot points, samples, figures, steps) gets
  exactly one failing item -- first, in the middle and last -- and the aggregate verdict must fail (for an
  "any item will do" check: exactly one item satisfying it, first / middle / last, and it must pass).

Covered here:
- kuls.char.bench: the delay's first crossing (_first), the duty's partial-segment fraction (_high_fraction:
  the larger end over the span), the judge's rise/fall delay items, check_against's tolerance (relative to the
  larger of the two values, either order) and its figure-by-figure comparison, main's verdict over corners;
- kuls.char.drive.compare: the same tolerance rule and one differing pair;
- kuls.char.compare.check_against: one figure off among points x cells x figures;
- kuls.char.mc: one_sample's "mismatch models active" check over the drawn devices, the gate over samples;
- kuls.char.vmin: spot_check_pass over the spot points, the refinement's bracket (the least evaluated point
  above the highest failure), verify_figure over its points, compare over cases,
  main's "every simulation failed" over all points;
- kuls.char.sizing: point_cost (the slower edge, capped at the half period; duty excess clamped at 0; one
  non-duty reason), evaluate's screen_pass over screen and check points and its cost clamps, make_size's
  floors (one finger, 0.15 um);
- kuls.char.liberty_char: the first crossing (_cross), fine_windows' max(0.3 ns, transition), _run_leak's
  six figures and two DC states;
- kuls.char.row_char: check_nets over labels and ports, characterise's three operating-point figures;
- kuls.views.liberty: fmt's digit count, the strictly rising index (one pair), the vmin spot points behind
  input_voltage_range (one failing point), the table reader (one short row);
- kuls.views.lef.parse_lef: a RECT's corners in any order give the same rectangle;
- kuls.block.judge: judge_vddl (each instance fault, a low-domain net, the one MX shifter), judge_lvs_netlist
  (each instance fault), plan_coverage, judge_row_cells (first tap / last tap / gap by value whatever the
  order; the first, a middle and the last gap; one row), judge_signoff (a fanout, a circuit, a part),
  judge_corners (the first and last step), judge_placement (status, ODB position and input net of every instance);
- kuls.block.views (VDDL rects, the SITE over cells), kuls.block.spec.compare_pdn (the M3 offset on either
  VDDL pin centre), kuls.block.run (step_record over parts, main over steps, step_spec over view rows).
"""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kuls.block import judge, run, spec, views
from kuls.char import bench, compare, drive, liberty_char as lc, mc, row_char, sizing, spice, vmin
from kuls.char.bench import BenchSetup
from kuls.views import lef as lefw
from kuls.views import liberty

from helpers import orders, synthetic, synthetic_char

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load_spec()
CELLS = SPEC["cells"]
X1, X2, WLS = CELLS
RECORD = ROOT / "reports" / "results" / "block_lsbus4.json"
WHERE = ("first", "middle", "last")


def at(where: str, n: int) -> int:
    """Index of the one odd item among n: first, middle or last."""
    return {"first": 0, "middle": n // 2, "last": n - 1}[where]


# ====================================================================== kuls.char.bench
@pytest.mark.parametrize("v", [[-1.0, 3.0], [3.0, -1.0]])
def test_duty_crossing_segment_counts_its_high_part(v):
    """A segment crossing the level counts the fraction above it: the larger end over the span (3/4 here), the
    segment rising or falling."""
    t = np.array([0.0, 1.0])
    assert bench._high_fraction(t, np.array(v), 0.0, 0.0, 1.0) == pytest.approx(0.75)
    # three segments: 3/4 + 1 + 1/2 of 3
    t3, v3 = np.array([0.0, 1.0, 2.0, 3.0]), np.array([-1.0, 3.0, 3.0, -3.0])
    assert bench._high_fraction(t3, v3, 0.0, 0.0, 3.0) == pytest.approx(2.25 / 3)
    assert bench._high_fraction(t3, v3[::-1], 0.0, 0.0, 3.0) == pytest.approx(2.25 / 3)


def test_bench_delay_is_the_first_crossing_after_the_input_edge():
    """X ringing through VDD/2 after A's edge: the delay ends at the earliest crossing in that direction (the
    crossings listed in time order), not the last."""
    cr = [(1.0, -1), (2.0, +1), (3.0, -1), (4.0, +1), (6.0, +1)]
    assert bench._first(cr, +1, 0.0, 10.0) == 2.0
    assert bench._first(cr, +1, 2.5, 10.0) == 4.0
    assert bench._first(cr, -1, 0.0, 10.0) == 1.0
    assert bench._first(cr, +1, 6.5, 10.0) is None


def _good_figures() -> dict:
    return {"vdd_v": 1.2, "vddl_v": 0.4, "duty": 0.5, "x_at_a_high_v": 1.2, "x_at_a_low_v": 0.0, "x_edges": 2,
            "delay_rise_s": 5e-9, "delay_fall_s": 20e-9}


@pytest.mark.parametrize("key", ["delay_rise_s", "delay_fall_s"])
@pytest.mark.parametrize("bad", [None, 0.0, -1e-9])
def test_bench_judge_each_edge_must_be_answered(key, bad):
    assert bench.judge(_good_figures()).ok
    v = bench.judge(_good_figures() | {key: bad})
    assert not v.ok and any(key in r for r in v.reasons), v.reasons


def _bench_record(figs: dict) -> dict:
    return {"schema": "kuls.bench/1", "cell": "c", "corner": "mos_tt", "netlist_kind": "pex", "setup": {},
            "figures": dict(figs), "judge": {"pass": True}}


@pytest.mark.parametrize("a,b", [(1.0, 1.0010005), (1.0010005, 1.0), (-1.0, -1.0010005), (-1.0010005, -1.0)])
def test_bench_check_tolerance_is_relative_to_the_larger_value(a, b):
    """|a - b| = 1.0005e-3: within 1e-3 x the larger magnitude (1.0010005e-3), beyond 1e-3 x the smaller one;
    passes whichever is the committed value."""
    assert bench.check_against(_bench_record({"delay_s": a}), _bench_record({"delay_s": b})) == []
    assert bench.check_against(_bench_record({"delay_s": a}), _bench_record({"delay_s": a * 1.0011})) != []


BENCH_FIGS = {"delay_s": 6e-9, "duty": 0.5, "energy_j": 2e-14, "static_w": 1e-9, "x_edges": 2}   # sorted keys


@pytest.mark.parametrize("where", WHERE)
def test_bench_check_one_figure_off_fails(where):
    keys = sorted(BENCH_FIGS)
    k = keys[at(where, len(keys))]
    fresh = dict(BENCH_FIGS)
    fresh[k] = fresh[k] * 1.01 if k != "x_edges" else 3
    diffs = bench.check_against(_bench_record(BENCH_FIGS), _bench_record(fresh))
    assert len(diffs) == 1 and diffs[0].startswith(f"figures.{k}:"), diffs


@pytest.mark.parametrize("where", WHERE + ("none",))
def test_bench_main_fails_when_one_corner_fails(tmp_path, monkeypatch, where):
    corners = ["mos_tt", "mos_ss", "mos_ff"]
    bad = None if where == "none" else corners[at(where, 3)]
    seen = []

    def fake(netlist, cell, corner, build, kind="pex", **kw):
        seen.append(corner)
        ok = corner != bad
        return {"schema": "kuls.bench/1", "cell": cell, "corner": corner, "figures": {},
                "judge": {"pass": ok, "reasons": [] if ok else ["duty 0.3 outside"]}, "runtime_s": {"tran": 0.0}}
    monkeypatch.setattr(bench, "bench_result", fake)
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    rc = bench.main(["--netlist", str(net), "--build", str(tmp_path / "b"), "--jobs", "1", "--corners", *corners])
    assert sorted(seen) == sorted(corners)
    assert rc == (0 if bad is None else 1)


# ====================================================================== kuls.char.drive
def _drive_record(ratio: float, d2: float = 9e-9, d1: float = 9.5e-9) -> dict:
    runs = {"kuls_tscwls_x2": {"cload_f": 2e-13, "delay_s": d2, "delay_rise_s": 8e-9, "delay_fall_s": 10e-9,
                               "duty": 0.5},
            "kuls_tscwls_x1": {"cload_f": 1e-13, "delay_s": d1, "delay_rise_s": 8.5e-9, "delay_fall_s": 10.5e-9,
                               "duty": 0.51}}
    return {"schema": "kuls.drive/1", "cell": "kuls_tscwls_x2", "reference": "kuls_tscwls_x1", "drive": 2,
            "corner": "mos_tt", "vddl_v": 0.4, "unit_load_f": 1e-13, "runs": runs, "ratio": ratio}


@pytest.mark.parametrize("a,b", [(1.0, 1.0010005), (1.0010005, 1.0)])
def test_drive_check_tolerance_is_relative_to_the_larger_value(a, b):
    assert drive.compare(_drive_record(a), _drive_record(b)) == []
    assert drive.compare(_drive_record(a), _drive_record(a * 1.0011)) != []


@pytest.mark.parametrize("where", WHERE)
def test_drive_check_one_pair_off_fails(where):
    c, f = _drive_record(0.95), _drive_record(0.95)
    if where == "first":
        f["ratio"] *= 1.01
        name = "ratio"
    elif where == "middle":
        f["runs"]["kuls_tscwls_x2"]["delay_fall_s"] *= 1.01
        name = "runs.kuls_tscwls_x2.delay_fall_s"
    else:
        f["runs"]["kuls_tscwls_x1"]["duty"] *= 1.01
        name = "runs.kuls_tscwls_x1.duty"
    diffs = drive.compare(c, f)
    assert len(diffs) == 1 and diffs[0].startswith(name + ":"), diffs


@pytest.mark.parametrize("side", ["committed", "fresh"])
def test_drive_check_a_run_on_one_side_only_fails(side):
    """A run only one of the two records holds (the committed one's as much as the fresh one's) is a difference."""
    c, f = _drive_record(0.95), _drive_record(0.95)
    extra = {"cload_f": 4e-13, "delay_s": 9e-9, "delay_rise_s": 8e-9, "delay_fall_s": 10e-9, "duty": 0.5}
    ({"committed": c, "fresh": f}[side])["runs"]["extra_run"] = extra
    diffs = drive.compare(c, f)
    assert diffs and all(d.startswith("runs.extra_run.") for d in diffs), diffs


# ====================================================================== kuls.char.compare
def _compare_result() -> dict:
    figs = {f: 1.0 + i for i, f in enumerate(compare.CHECKED)}
    return {"check_reltol": 1e-3, "schema": compare.SCHEMA, "cell": compare.CELL, "reference": compare.REFERENCE,
            "netlist_kind": "pex", "setup": {}, "vmin_columns": {}, "vmin_cases": {}, "vmin": {}, "paper": {},
            "points": {compare.point_key(v): {"vddl_v": v, "edp_ratio": 0.8,
                                              "cells": {c: {"figures": dict(figs, x_edges=2), "judge": {"pass": True}}
                                                        for c in compare.CELLS}}
                       for v in compare.POINTS}}


@pytest.mark.parametrize("where", WHERE)
def test_compare_check_one_figure_off_fails(where):
    points = [compare.point_key(v) for v in compare.POINTS]
    k = points[at(where, len(points))]
    c = compare.CELLS[0 if where == "first" else -1]
    f = compare.CHECKED[at(where, len(compare.CHECKED))]
    fresh = _compare_result()
    assert compare.check_against(_compare_result(), fresh) == []
    fresh["points"][k]["cells"][c]["figures"][f] *= 1.002
    why = compare.check_against(_compare_result(), fresh)
    assert len(why) == 1 and why[0].startswith(f"{k}.{c}.{f}:"), why
    fresh = _compare_result()
    fresh["points"][k]["cells"][c]["judge"]["pass"] = False
    assert compare.check_against(_compare_result(), fresh)


# ====================================================================== kuls.char.mc
@pytest.mark.parametrize("where", WHERE + ("none",))
def test_mc_sample_needs_one_device_drawn_off_zero(tmp_path, monkeypatch, where):
    """The sample fails only when EVERY device's delvto is 0 (or unprinted); one drawn device anywhere in the
    list is enough."""
    s = BenchSetup()
    draw = [(f"n.xdut.m{i}", v, "1.0", "1e-6", "1.3e-7") for i, v in enumerate(["0", "0.0", "?????????", "0", "0"])]
    if where != "none":
        i = at(where, len(draw))
        draw[i] = (draw[i][0], "0.00269521", *draw[i][2:])
    monkeypatch.setattr(mc, "_run_deck", lambda run_dir, text: ("log", 0.0))
    monkeypatch.setattr(mc, "parse_draw", lambda log: list(draw))
    monkeypatch.setattr(mc.spice, "read_wrdata", lambda p: synthetic(s, 5e-9, 20e-9, -1e-9, -1e-9))
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    r = mc.one_sample(net, "kuls_t", s, 3, tmp_path / "s3", static=False)
    inactive = any("every delvto is 0" in w for w in r["reasons"])
    assert inactive is (where == "none") and r["pass"] is (where != "none"), r


@pytest.mark.parametrize("where", WHERE)
def test_mc_gate_fails_on_one_sample(where):
    seeds = list(range(1, 8))
    bad = seeds[at(where, len(seeds))]
    recs = [{"seed": s, "pass": s != bad, "reasons": [], "delay_s": 1e-8 if s != bad else None, "static_w": 1e-9}
            for s in seeds]
    summ = mc.summarise("kuls_t", "tt_0p30", 1, recs)
    why = mc.gate(summ, len(seeds))
    assert why and summ["fail_seeds"] == [bad] and f"[{bad}]" in why[-1], why


# ====================================================================== kuls.char.vmin
@pytest.mark.parametrize("bad", [0.3, 0.45, 0.575, 0.6])
def test_vmin_spot_check_fails_on_one_spot_point(bad):
    """Bisection to 0.275 V; the spot points above it are 0.300, 0.325, ..., 0.575 and the top 0.600: one of them
    failing (the first, one in the middle, the last below the top, the top) fails the spot check."""
    def ev(v):
        ok = v >= 0.2731 and abs(v - bad) > 1e-9
        return {"pass": ok, "reasons": [] if ok else ["window"]}
    clean = vmin.find_vmin(lambda v: {"pass": v >= 0.2731, "reasons": []})
    assert clean["spot_check_pass"] and clean["lowest_vddl_nominal_v"] == 0.275
    r = vmin.find_vmin(ev)
    assert r["spot_check_pass"] is False
    assert [p["vddl_nominal_v"] for p in r["spot_points"] if not p["pass"]] == [bad]
    assert r["lowest_vddl_nominal_v"] == (None if bad == 0.6 else round(bad + 0.005, 3))


def test_vmin_refinement_brackets_by_the_least_point_above_the_failure():
    """One spot failure at 0.425 V: the second bisection runs between it and the NEXT passing point above it
    (0.450 V: 0.435, 0.430 V), not the top (which would add 0.510, 0.465, 0.445 V): 21 runs, figure 0.430 V."""
    seen = []

    def ev(v):
        seen.append(v)
        ok = v >= 0.2731 and abs(v - 0.425) > 1e-9
        return {"pass": ok, "reasons": [] if ok else ["window"]}
    r = vmin.find_vmin(ev)
    assert r["lowest_vddl_nominal_v"] == 0.43 and r["runs"] == 21
    spots = [round(0.3 + 0.025 * k, 3) for k in range(13)]
    assert sorted(v for v in seen if v >= 0.3) == sorted(spots + [0.43, 0.435])


@pytest.mark.parametrize("bad", [0.3, 0.45, 0.6])
def test_vmin_verify_fails_on_one_spot_point(bad):
    def ev(v):
        return {"pass": v >= 0.275 - 1e-9 and abs(v - bad) > 1e-9, "reasons": []}
    assert vmin.verify_figure(lambda v: {"pass": v >= 0.275 - 1e-9, "reasons": []}, 0.275)["pass"]
    r = vmin.verify_figure(ev, 0.275)
    assert not r["pass"] and len(r["reasons"]) == 1 and r["reasons"][0].startswith(f"{bad:.3f} V"), r["reasons"]


def _vmin_summary(figs: dict) -> dict:
    return {"schema": "kuls.vmin/2", "cell": "c", "netlist_kind": "pex", "resolution_v": 0.005,
            "cases": {n: {"lowest_vddl_nominal_v": v} for n, v in figs.items()}}


@pytest.mark.parametrize("where", WHERE)
def test_vmin_compare_one_case_off_fails(where):
    figs = {"sf_m25C_vddl-10pc_vdd+10pc": 0.4, "ss_27C": 0.345, "tt_27C": 0.275}
    names = sorted(figs)
    n = names[at(where, 3)]
    fresh = dict(figs)
    fresh[n] = round(figs[n] + 0.006, 6)
    why = vmin.compare(_vmin_summary(figs), _vmin_summary(fresh))
    assert len(why) == 1 and why[0].startswith(n + ":"), why


@pytest.mark.parametrize("where", WHERE + ("none",))
def test_vmin_main_error_only_when_every_simulation_failed(tmp_path, monkeypatch, where):
    """Every point of every case fails to simulate except (where != none) the top of one case: that one
    simulation is enough for a result (exit 0), none at all is an error (exit 2)."""
    names = list(vmin.CASES)
    ok = None if where == "none" else vmin.CASES[names[at(where, 3)]]

    def run_point(netlist, cell, s, run_dir):
        if ok is not None and s.corner == ok.corner and abs(s.vddl - 0.6 * ok.vddl_factor) < 1e-9:   # its top
            return {"vdd_v": s.vdd, "vddl_v": s.vddl, "duty": 0.5, "x_at_a_high_v": s.vdd, "x_at_a_low_v": 0.0,
                    "x_edges": 2, "delay_rise_s": 5e-9, "delay_fall_s": 7e-9, "delay_s": 6e-9}
        raise spice.SpiceError("synthetic: no convergence")
    monkeypatch.setattr(vmin, "run_point", run_point)
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    rc = vmin.main(["--cell", "kuls_t", "--netlist", str(net), "--kind", "pex", "--jobs", "2",
                    "--build", str(tmp_path / "b")])
    full = json.loads((tmp_path / "b" / "results" / "vmin_kuls_t.json").read_text())
    errs = [p["sim_error"] for c in full["cases"].values() for p in c["points"]]
    assert len(errs) >= 3 and errs.count(False) == (0 if where == "none" else 1)
    assert rc == (2 if where == "none" else 0)


# ====================================================================== kuls.char.sizing
@pytest.mark.parametrize("rise,fall", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_sizing_point_cost_takes_the_slower_edge(rise, fall):
    p = {"duty": 0.5, "reasons": [], "delay_rise_s": rise, "delay_fall_s": fall}
    assert sizing.point_cost(p, 0.02) == pytest.approx(0.06)                       # 0.1 x 300/500
    assert sizing.point_cost(p | {"duty": 0.47}, 0.02) == pytest.approx(0.7)       # 10 x 0.01 + 0.6
    assert sizing.point_cost(p | {"duty": 0.53}, 0.02) == pytest.approx(0.7)
    # an edge slower than the half period (or none) counts as the whole half period, no more
    assert sizing.point_cost(p | {"delay_rise_s": 700e-9}, 0.02) == pytest.approx(0.1)
    assert sizing.point_cost(p | {"delay_fall_s": None}, 0.02) == pytest.approx(0.1)


@pytest.mark.parametrize("where", WHERE + ("none",))
def test_sizing_point_cost_one_non_duty_reason_is_hopeless(where):
    reasons = ["duty 0.4400 outside [0.45, 0.55]", "duty again", "duty once more"]
    if where != "none":
        reasons[at(where, 3)] = "X high level 0.9 V below VDD - 10 %: not full swing"
    p = {"duty": 0.44, "reasons": reasons, "delay_rise_s": 100e-9, "delay_fall_s": 300e-9}
    want = sizing.HOPELESS / 2 + 0.6 if where != "none" else 10 * 0.04 + 0.6
    assert sizing.point_cost(p, 0.02) == pytest.approx(want)


def test_sizing_make_size_floors():
    assert sizing.make_size(0.1, 0.13, "n") == sizing.Size(0.15, 0.13, 1)     # one finger, at least 0.15 um
    assert sizing.make_size(2.5, 0.13, "n") == sizing.Size(2.505, 0.13, 3)    # 3 fingers of 0.835 um (<= 0.96)
    assert sizing.make_size(2.5, 0.13, "p") == sizing.Size(2.5, 0.13, 2)      # 2 fingers of 1.25 um (<= 1.36)


SCREEN = {"sf_m25C_vddl-10pc_vdd+10pc": 0.35, "ss_27C": 0.3, "tt_27C": 0.3}
CHECK = {"tt_27C": [0.45, 0.6]}
OWED = ["sf_m25C_vddl-10pc_vdd+10pc", "ss_27C", "tt_27C", "check_tt_27C_0.45", "check_tt_27C_0.6"]   # run order


def _space() -> sizing.Space:
    return sizing.Space(devices={}, seed=0, n_random=0, rounds=0, per_round=0, keep=0, finalists=0, allowance_ff=0.0,
                        screen=dict(SCREEN), duty_slack=0.02,
                        targets={"delay_s": 10e-9, "energy_j": 100e-15, "pmos_row_um": 40.0}, check=dict(CHECK))


def _evaluate(tmp_path, monkeypatch, points: dict) -> dict:
    ran = []

    def run_point(net, cell, case, vnom, run_dir):
        ran.append(run_dir.name)
        return dict(points[run_dir.name])
    monkeypatch.setattr(sizing, "run_point", run_point)
    rec = sizing.evaluate(_space(), "", [], "kuls_t", {}, tmp_path, {})
    assert ran == OWED + ["tt_0p4"]
    return rec


GOOD_POINT = {"pass": True, "reasons": [], "duty": 0.5, "delay_rise_s": 100e-9, "delay_fall_s": 300e-9}
FIGURE_POINT = {"pass": True, "reasons": [], "duty": 0.5, "delay_rise_s": 4e-9, "delay_fall_s": 6e-9,
                "delay_s": 5e-9, "energy_j": 120e-15}


def test_sizing_cost_clamps_each_term_at_zero(tmp_path, monkeypatch):
    """Screen points 5 x 0.06; delay 5 ns under its 10 ns target adds nothing (not -5); energy 20 % over adds
    10 x 0.2; the PMOS row (none here) under its target adds nothing (not -40)."""
    rec = _evaluate(tmp_path, monkeypatch, {k: GOOD_POINT for k in OWED} | {"tt_0p4": FIGURE_POINT})
    assert rec["screen_pass"] is True
    assert rec["cost"] == pytest.approx(5 * 0.06 + 2.0)


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("fault", [{"duty": 0.47}, {"pass": False, "reasons": ["X crosses VDD/2 4 times"]}])
def test_sizing_screen_pass_fails_on_one_point(tmp_path, monkeypatch, where, fault):
    pts = {k: GOOD_POINT for k in OWED} | {"tt_0p4": FIGURE_POINT}
    pts[OWED[at(where, len(OWED))]] = GOOD_POINT | fault
    assert _evaluate(tmp_path, monkeypatch, pts)["screen_pass"] is False


# ====================================================================== kuls.char.liberty_char
def test_char_cross_is_the_first_crossing():
    t = np.linspace(0.0, 10.0, 1001)
    y = np.sin(np.pi * t / 2.0)            # rising through 0 at t = 4 and 8 (and 0), falling at 2, 6, 10
    assert lc._cross(t, y, 0.5, True, 0.5) == pytest.approx(4 + 1 / 3, abs=1e-3)
    assert lc._cross(t, y, 0.5, True, 5.0) == pytest.approx(8 + 1 / 3, abs=1e-3)
    assert lc._cross(t, y, 0.5, False, 0.0) == pytest.approx(1 + 2 / 3, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_char_fine_windows_widen_by_the_larger_of_0p3_and_the_transition(swap):
    a, b = {"transition_ns": 0.1, "t_out_ns": 100.0}, {"transition_ns": 2.0, "t_out_ns": 600.0}
    if swap:
        a, b = dict(b, t_out_ns=100.0), dict(a, t_out_ns=600.0)
    w = lc.fine_windows({"rise": a, "fall": b}, [])
    half = {0.1: 0.05 + 0.3 + 0.2, 2.0: 1.0 + 2.0 + 0.2}
    ha, hb = half[a["transition_ns"]], half[b["transition_ns"]]
    assert w[0] == pytest.approx((100.0 - ha, 100.0 + ha)) and w[1] == pytest.approx((600.0 - hb, 600.0 + hb))


LEAK_KEYS = ["leak_vdd_a0", "leak_vddl_a0", "leak_vdd_a1", "leak_vddl_a1", "x_a0", "x_a1"]


def _leak(tmp_path, monkeypatch, m: dict):
    net = tmp_path / "t.spice"
    net.write_text(".subckt kuls_t A X VDD VDDL VSS\n.ends\n")
    monkeypatch.setattr(lc.spice, "prepare_run", lambda folder, clean=True: Path(tmp_path))
    monkeypatch.setattr(lc.spice, "write_deck", lambda d, text: None)
    monkeypatch.setattr(lc.spice, "run_ngspice", lambda d: "log")
    monkeypatch.setattr(lc.spice, "parse_measures", lambda log: dict(m))
    return lc._run_leak((tmp_path, net, "kuls_t", lc.CORNER))


GOOD_LEAK = {"leak_vdd_a0": 1e-10, "leak_vddl_a0": 2e-11, "leak_vdd_a1": 1e-9, "leak_vddl_a1": 3e-11,
             "x_a0": 0.0, "x_a1": 1.2}


@pytest.mark.parametrize("where", WHERE)
def test_char_leakage_needs_every_figure(tmp_path, monkeypatch, where):
    r = _leak(tmp_path, monkeypatch, GOOD_LEAK)
    assert r["VDD"] == {"!A": pytest.approx(0.1), "A": pytest.approx(1.0)}
    m = dict(GOOD_LEAK)
    m[LEAK_KEYS[at(where, len(LEAK_KEYS))]] = None
    with pytest.raises(spice.SpiceError):
        _leak(tmp_path, monkeypatch, m)


@pytest.mark.parametrize("key,value", [("x_a0", 0.2), ("x_a1", 1.0)])
def test_char_leakage_needs_both_dc_states(tmp_path, monkeypatch, key, value):
    with pytest.raises(ValueError, match="DC states wrong"):
        _leak(tmp_path, monkeypatch, GOOD_LEAK | {key: value})


# ====================================================================== kuls.char.row_char
ROW_PORTS = ["VDD", "VDDL", "VSS"]


@pytest.mark.parametrize("where", WHERE)
def test_row_char_one_bad_label_or_one_missing_port(where):
    nets = [{"name": p, "shapes": {"Metal1": [1]}} for p in ROW_PORTS] + [{"name": "", "shapes": {"Activ": [1]}}]
    row_char.check_nets("kuls_tap", ROW_PORTS, {"nets": nets})
    k = at(where, 3)
    i = {"first": 0, "middle": 2, "last": 3}[where]      # the odd label first, between VDDL and VSS, or last
    for odd in ("A", "VDD,VSS"):            # an unknown label, a short -- every port still has its net
        extra = {"name": odd, "shapes": {"Metal1": [1]}}
        with pytest.raises(ValueError, match=f"a short or an unknown label: \\['{odd}'\\]"):
            row_char.check_nets("kuls_tap", ROW_PORTS, {"nets": nets[:i] + [extra] + nets[i:]})
    with pytest.raises(ValueError, match=f"no net: \\['{ROW_PORTS[k]}'\\]"):
        row_char.check_nets("kuls_tap", ROW_PORTS, {"nets": [n for i, n in enumerate(nets) if i != k]})


@pytest.mark.parametrize("where", WHERE + ("none",))
def test_row_char_needs_every_operating_point_figure(tmp_path, monkeypatch, where):
    import kuls.signoff.ties as ties

    m = {"leak_vdd": -1e-12, "leak_vddl": 0.0, "i_vss": 2e-12}
    if where != "none":
        m[list(m)[at(where, 3)]] = None
    nets = [{"name": p, "shapes": {"Metal1": [1]}} for p in ROW_PORTS]
    monkeypatch.setattr(ties, "extract", lambda gds, top, run_dir, timeout=600: {"nets": nets})
    monkeypatch.setattr(row_char.spice, "prepare_run", lambda folder, clean=True: Path(tmp_path))
    monkeypatch.setattr(row_char.spice, "write_deck", lambda d, text: None)
    monkeypatch.setattr(row_char.spice, "run_ngspice", lambda d, timeout=0: "log")
    monkeypatch.setattr(row_char.spice, "parse_measures", lambda log, names=None: dict(m))
    cell = "kuls_tap"
    args = (cell, tmp_path / "none.gds", tmp_path / "out", ROOT / "cells" / cell / f"{cell}.lef",
            ROOT / "cells" / cell / f"{cell}.cdl")
    if where == "none":
        assert row_char.characterise(*args)["leakage_nw"] == {"VDD": pytest.approx(-1e-3), "VDDL": 0.0}
    else:
        with pytest.raises(spice.SpiceError, match="printed no"):
            row_char.characterise(*args)


# ====================================================================== kuls.views.liberty
@pytest.mark.parametrize("v,s", [(1.5e-5, "0.000015"), (-3e-7, "-0.0000003"), (1234567.0, "1234567"),
                                 (123456.0, "123456"), (0.000123456789, "0.000123457")])
def test_liberty_fmt_digits(v, s):
    assert liberty.fmt(v) == s


@pytest.mark.parametrize("key", ["index_slew_ns", "index_load_ff"])
@pytest.mark.parametrize("where", WHERE)
def test_liberty_index_with_one_pair_not_rising_is_refused(key, where):
    good = [0.5, 2.0, 6.0, 12.0]
    bad = {"first": [2.5, 2.0, 6.0, 12.0], "middle": [0.5, 6.0, 6.0, 12.0], "last": [0.5, 2.0, 12.0, 6.0]}[where]
    data = synthetic_char()
    data[key] = bad
    with pytest.raises(ValueError, match="does not rise strictly"):
        liberty.write_liberty(data)
    data[key] = good[:2]
    liberty.write_liberty(data)


@pytest.mark.parametrize("where", WHERE + ("none",))
def test_input_voltage_range_needs_every_spot_point(where):
    spots = [0.3, 0.325, 0.35, 0.375, 0.4, 0.6]
    pts = [{"vddl_nominal_v": v, "pass": True} for v in spots]
    if where != "none":
        pts[at(where, len(pts))]["pass"] = False
    summary = {"schema": "kuls.vmin/2", "cases": {"tt_27C": {
        "corner": "mos_tt", "temp_c": 27.0, "vdd_v": 1.2, "vddl_factor": 1.0, "lowest_vddl_nominal_v": 0.295,
        "spot_check_pass": True, "spot_points": pts}}}
    if where == "none":
        assert liberty.measured_vddl_range(summary, "mos_tt", 27.0, 1.2)["input_voltage_range_v"] == [0.295, 0.6]
    else:
        with pytest.raises(ValueError, match="spot check"):
            liberty.measured_vddl_range(summary, "mos_tt", 27.0, 1.2)


def _char3() -> dict:
    d = synthetic_char()

    def grid(a):
        return [[round(a + i + 0.1 * j, 3) for j in range(3)] for i in range(3)]
    d.update(index_slew_ns=[0.5, 2.0, 6.0], index_load_ff=[2.0, 20.0, 100.0], cell_rise=grid(1.5),
             cell_fall=grid(5.0), rise_transition=grid(0.02), fall_transition=grid(0.1),
             energy_fj={"VDD": {"rise": grid(60.0), "fall": grid(20.0)},
                        "VDDL": {"rise": grid(-0.3), "fall": grid(3.0)}})
    return d


@pytest.mark.parametrize("where", WHERE)
def test_liberty_table_with_one_short_row_is_refused(where):
    text = liberty.write_liberty(_char3())
    assert liberty.arc_tables(liberty.parse(text))["cell_rise"][2] == _char3()["cell_rise"]
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.strip().startswith("cell_rise ("))
    v = next(k for k in range(i, len(lines)) if lines[k].strip().startswith("values ("))
    r = v + 1 + at(where, 3)
    lines[r] = re.sub(r', [^,"]+"', '"', lines[r], count=1)
    with pytest.raises(liberty.LibertySyntaxError, match="rows for 3x3"):
        liberty.arc_tables(liberty.parse("\n".join(lines) + "\n"))


# ====================================================================== kuls.views.lef
def test_lef_reader_rect_corners_in_any_order():
    rects = ["0.1 0.2 0.3 0.4", "0.3 0.4 0.1 0.2", "0.1 0.4 0.3 0.2", "0.3 0.2 0.1 0.4"]
    text = ("MACRO m\n  SIZE 1 BY 2 ;\n  PIN A\n    PORT\n      LAYER Metal1 ;\n"
            + "".join(f"        RECT {r} ;\n" for r in rects)
            + "    END\n  END A\n  OBS\n    LAYER Metal2 ;\n      RECT 0.9 0.8 0.5 0.6 ;\n  END\nEND m\n")
    m = lefw.parse_lef(text)["m"]
    assert m.pins["A"]["layers"]["Metal1"] == [(0.1, 0.2, 0.3, 0.4)] * 4
    assert m.obs["Metal2"] == [(0.5, 0.6, 0.9, 0.8)]


# ====================================================================== kuls.block.judge: VDDL
PLAN5 = [(X1, "R0"), (X2, "R0"), (WLS, "MX"), (X1, "MX"), (X2, "MX")]


def _vddl_facts(rows) -> dict:
    return {"instances": {f"u_ls{i}": {"master": m, "orient": o, "row_orient": ro, "iterm_net": net, "pins": pins,
                                       "covered": cov, "status": "FIRM"}
                          for i, (m, o, ro, net, pins, cov) in enumerate(rows)},
            "lo_nets": {}, "psm_connected": True, "errors": []}


GOOD5 = [(m, o, o, "VDDL", 2, 1) for m, o in PLAN5]
FAULTS = {"not on a stripe": lambda r: (*r[:5], 0), "no pin shapes": lambda r: (*r[:4], 0, r[5]),
          "wrong net": lambda r: (*r[:3], "VDD", *r[4:]),
          "row of the other orientation": lambda r: (r[0], r[1], "R0" if r[1] == "MX" else "MX", *r[3:]),
          "other master": lambda r: ("extra_run", *r[1:])}


@pytest.mark.parametrize("fault", list(FAULTS))
@pytest.mark.parametrize("where", WHERE)
def test_vddl_judge_one_bad_instance_anywhere(fault, where):
    assert judge.judge_vddl(_vddl_facts(GOOD5), 5, CELLS)["pass"]
    rows = list(GOOD5)
    k = at(where, 5)
    rows[k] = FAULTS[fault](rows[k])
    r = judge.judge_vddl(_vddl_facts(rows), 5, CELLS)
    assert not r["pass"] and all(x.startswith(f"u_ls{k}:") for x in r["reasons"]), r["reasons"]


@pytest.mark.parametrize("where", WHERE + ("none",))
def test_vddl_judge_one_mx_shifter_is_enough(where):
    rows = [(m, "R0", "R0", "VDDL", 2, 1) for m, _ in PLAN5]
    if where != "none":
        k = at(where, 5)
        rows[k] = (rows[k][0], "MX", "MX", *rows[k][3:])
    assert judge.judge_vddl(_vddl_facts(rows), 5, CELLS)["pass"] is (where != "none")


@pytest.mark.parametrize("where", WHERE)
def test_vddl_judge_one_low_domain_net_off(where):
    f = _vddl_facts(GOOD5)
    f["lo_nets"] = {f"in_lo[{i}]": {"net": f"in_lo[{i}]", "sinks": [f"u_ls{i}/A:{m}"]}
                    for i, (m, _) in enumerate(PLAN5)}
    assert judge.judge_vddl(f, 5, CELLS)["pass"]
    k = at(where, 5)
    f["lo_nets"][f"in_lo[{k}]"]["sinks"] = [f"input{k}/A:sg13g2_buf_1"]
    r = judge.judge_vddl(f, 5, CELLS)
    assert not r["pass"] and len(r["reasons"]) == 1 and f"in_lo[{k}]" in r["reasons"][0]


# ====================================================================== kuls.block.judge: LVS netlist
LVS_ROWS = [(X1, "in_lo[0]", "VDDL", 2), (X2, "in_lo[1]", "VDDL", 2), (WLS, "in_lo[2]", "VDDL", 2),
            (X1, "in_lo[3]", "VDDL", 2), (X2, "in_lo[4]", "VDDL", 2)]
LVS_EXPECTED = {X1: {"count": 2, "A": ["in_lo[0]", "in_lo[3]"]}, X2: {"count": 2, "A": ["in_lo[1]", "in_lo[4]"]},
                WLS: {"count": 1, "A": ["in_lo[2]"]}}


def _extracted(rows) -> str:
    lines = [".SUBCKT kuls_lsbus4 VSS VDD VDDL clk"]
    for i, (cell, a, vddl, fan) in enumerate(rows):
        lines.append(f"X$1{i} VSS {a} {vddl}\n+ VDD \\$x{i} {cell}")
        lines += [f"X$9{i}{k} VDD VSS \\$x{i} clk q{i}{k} sg13g2_dfrbpq_1" for k in range(fan - 1)]
    lines.append(".ENDS kuls_lsbus4")
    for c in CELLS:
        lines += [f".SUBCKT {c} VSS A VDDL VDD X", "M$1 VSS A X VSS sg13_lv_nmos L=0.13u W=0.5u", f".ENDS {c}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("fault,text", [(lambda r: (r[0], r[1], "\\$9", r[3]), "VDDL pin not on net VDDL"),
                                        (lambda r: (r[0], r[1], r[2], 1), "X drives nothing else"),
                                        (lambda r: (r[0], "in_lo[7]", r[2], r[3]), "A pins on")])
@pytest.mark.parametrize("where", WHERE)
def test_lvs_netlist_judge_one_bad_instance_anywhere(fault, text, where):
    assert judge.judge_lvs_netlist(_extracted(LVS_ROWS), "kuls_lsbus4", LVS_EXPECTED)["pass"]
    rows = list(LVS_ROWS)
    k = at(where, len(rows))
    rows[k] = fault(rows[k])
    r = judge.judge_lvs_netlist(_extracted(rows), "kuls_lsbus4", LVS_EXPECTED)
    assert not r["pass"] and any(x.startswith(f"{rows[k][0]}: ") and text in x for x in r["reasons"]), r["reasons"]


# ====================================================================== kuls.block.judge: plan coverage
PLAN6 = [(X1, "R0"), (X1, "MX"), (X2, "R0"), (X2, "MX"), (WLS, "R0"), (WLS, "MX")]


def _placements(rows) -> list[dict]:
    return [{"inst": f"u{i}", "cell": c, "orient": o} for i, (c, o) in enumerate(rows)]


@pytest.mark.parametrize("where", WHERE)
def test_plan_coverage_one_bad_placement_anywhere(where):
    assert judge.plan_coverage(_placements(PLAN6), CELLS) == []
    k = at(where, len(PLAN6))
    rows = list(PLAN6)
    rows[k] = (rows[k][0], "R180")
    assert any(x.startswith(f"u{k}: orientation R180") for x in judge.plan_coverage(_placements(rows), CELLS))
    rows = list(PLAN6)
    rows[k] = ("extra_run", rows[k][1])
    assert any("extra_run: placed (1x) but not one of" in x for x in judge.plan_coverage(_placements(rows), CELLS))


# ====================================================================== kuls.block.judge: taps in the rows
TAP_W, GAP = 2.0, 30.0
TAPS_OK = [12.0, 40.0, 68.0, 86.0]     # row 0..100 um: ends 12 and 12 (<= 15), edge gaps 26, 26, 16 (<= 30)
TAP_FAULTS = {"first tap": [16.0, 40.0, 68.0, 86.0],          # 16 from the row start > 15; gap 22
              "last tap": [12.0, 40.0, 68.0, 82.0],           # 16 from the row end > 15; gap 12
              "first gap": [12.0, 46.0, 68.0, 86.0],          # 46 - 14 = 32 > 30; then 20, 16
              "middle gap": [12.0, 40.0, 74.0, 86.0],         # 26; 74 - 42 = 32 > 30; 10
              "last gap": [12.0, 30.0, 52.0, 86.0]}           # 16, 20; 86 - 54 = 32 > 30
TAP_TEXT = {"first tap": "first tap", "last tap": "last tap", "first gap": "apart edge to edge",
            "middle gap": "apart edge to edge", "last gap": "apart edge to edge"}
TAP_SPEC = {"site": "kuls_dh", "row_cells": ["kuls_tap"], "taps": {"master": "kuls_tap", "gap_max_um": GAP},
            "fills": {"ours": []}}


def _tap_place(rows_xs: list[list[float]]) -> dict:
    rows = [{"name": f"ROW_{i}", "site": "kuls_dh", "x_um": 0.0, "n": 100, "step_um": 1.0, "orient": "R0",
             "y_um": 7.56 * i} for i in range(len(rows_xs))]
    comps = {f"tap_{i}_{j}": {"master": "kuls_tap", "orient": "R0", "row": f"ROW_{i}", "row_orient": "R0",
                              "status": "FIXED", "x_um": x, "y_um": 7.56 * i}
             for i, xs in enumerate(rows_xs) for j, x in enumerate(xs)}
    gds = [{"master": f["master"], "orient": f["orient"], "x_um": f["x_um"], "y_um": f["y_um"]} for f in comps.values()]
    return {"def": {"rows": rows, "components": {}},
            "row_cells": {"def": {"components": comps}, "odb": copy.deepcopy(comps), "gds": gds,
                          "width_um": {"kuls_tap": TAP_W}}}


@pytest.mark.parametrize("order", list(orders(TAPS_OK)))
def test_tap_row_ends_and_gaps_by_value_in_any_order(order):
    xs = orders(TAPS_OK)[order]
    assert judge.judge_row_cells(_tap_place([xs, xs[::-1], xs]), TAP_SPEC)["reasons"] == []
    for fault, bad in TAP_FAULTS.items():
        o = {"ascending": sorted(bad), "descending": sorted(bad)[::-1],
             "extremes in the middle": orders(bad)["extremes in the middle"]}[order]
        r = judge.judge_row_cells(_tap_place([xs, o, xs]), TAP_SPEC)["reasons"]
        assert len(r) == 1 and r[0].startswith("row ROW_1: ") and TAP_TEXT[fault] in r[0], (fault, r)


@pytest.mark.parametrize("fault", list(TAP_FAULTS))
@pytest.mark.parametrize("where", WHERE)
def test_tap_fault_in_one_row_anywhere(fault, where):
    rows = [list(TAPS_OK) for _ in range(5)]
    k = at(where, 5)
    rows[k] = TAP_FAULTS[fault][::-1]
    r = judge.judge_row_cells(_tap_place(rows), TAP_SPEC)["reasons"]
    assert len(r) == 1 and r[0].startswith(f"row ROW_{k}: ") and TAP_TEXT[fault] in r[0], r


# ====================================================================== kuls.block.judge: sign-off figures
SO_SPEC = {"cells": ["ca", "cb", "cc"],
           "shifters": [{"cell": "ca", "bit": 0}, {"cell": "cb", "bit": 1}, {"cell": "cc", "bit": 2},
                        {"cell": "cc", "bit": 3}, {"cell": "cc", "bit": 4}]}
PARTS = ("route", "drc", "lvs", "vddl")


def _sig() -> dict:
    exp = judge.lvs_expectation(SO_SPEC)
    return {"route": {"pass": True, "report_violations": 0, "metric_drc_errors": 0},
            "drc": {"pass": True, "items": 0, "by_rule": {}, "exit_code": 0},
            "lvs": {"pass": True, "match": True, "top_ports": ["VSS", "VDD", "VDDL"],
                    "control_failed_as_expected": True,
                    "circuits": {"kuls_lsbus4": "Match", "ca": "Match", "cb": "Match", "cc": "Match",
                                 "sg13g2_buf_1": "Skipped"},
                    "shifters": {c: {"count": e["count"], "A": e["A"], "VDDL": ["VDDL"], "X_fanout": [2] * e["count"]}
                                 for c, e in exp.items()}},
            "vddl": {"pass": True, "psm_connected": True, "control_failed_as_expected": True}}


@pytest.mark.parametrize("where", WHERE)
def test_signoff_one_fanout_one_circuit_one_part(where):
    assert judge.judge_signoff(_sig(), SO_SPEC)["pass"]
    s = _sig()
    s["lvs"]["shifters"]["cc"]["X_fanout"][at(where, 3)] = 1
    r = judge.judge_signoff(s, SO_SPEC)
    assert not r["pass"] and r["reasons"] == [f"kit LVS: cc X fanout {s['lvs']['shifters']['cc']['X_fanout']}"]
    s = _sig()
    names = list(s["lvs"]["circuits"])
    s["lvs"]["circuits"][names[at(where, len(names))]] = "NoMatch"
    assert not judge.judge_signoff(s, SO_SPEC)["pass"]
    s = _sig()
    cell = SO_SPEC["cells"][at(where, 3)]
    s["lvs"]["circuits"][cell] = "Skipped"          # passes the all-circuits row, not the per-cell one
    r = judge.judge_signoff(s, SO_SPEC)
    assert r["reasons"] == [f"kit LVS: circuit {cell} Skipped"]
    s = _sig()
    part = PARTS[at(where, len(PARTS))]
    s[part]["pass"] = False
    assert judge.judge_signoff(s, SO_SPEC)["reasons"] == [f"{part}: its step did not pass"]


# ====================================================================== kuls.block.judge: record-based
def _record() -> dict:
    return json.loads(RECORD.read_text())


@pytest.mark.parametrize("step", ["1_synth", "6_report"])
def test_corners_extra_liberty_in_the_first_or_last_step(step):
    r = _record()
    assert sorted(r["logs"]["openroad"])[0] == "1_synth" and sorted(r["logs"]["openroad"])[-1] == "6_report"
    r["logs"]["openroad"][step]["liberty"].append(
        ["typ", "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"])
    res = judge.judge_corners(r["logs"], r["liberty_headers"], SPEC, r["view_libs"])
    assert not res["pass"] and any(x.startswith(f"flow read: {step} Liberty") for x in res["reasons"])


@pytest.mark.parametrize("inst,bit", [(s["inst"], s["bit"]) for s in SPEC["shifters"]])
def test_placement_status_odb_and_input_net_of_every_instance(inst, bit):
    r = _record()
    assert judge.judge_placement(r["placement"], SPEC)["pass"]
    r["placement"]["def"]["components"][inst]["status"] = "PLACED"
    reasons = judge.judge_placement(r["placement"], SPEC)["reasons"]
    assert any(x.startswith(f"{inst}: placement status PLACED") for x in reasons), reasons
    r = _record()
    r["placement"]["odb"][inst]["x_um"] += 0.48                   # one site off in the ODB reading only
    reasons = judge.judge_placement(r["placement"], SPEC)["reasons"]
    assert any(x.startswith(f"{inst}: ODB at") for x in reasons), reasons
    r = _record()
    r["placement"]["def"]["lo_nets"][f"in_lo[{bit}]"].append(["q_reg", "D"])
    reasons = judge.judge_placement(r["placement"], SPEC)["reasons"]
    assert any(x.startswith(f"DEF net in_lo[{bit}] reaches") for x in reasons), reasons


# ====================================================================== kuls.block.views / spec / run
def _view_copy(tmp_path: Path, cell: str, tag: str) -> dict:
    src = views.cell_views(cell)
    out = {}
    for k, p in src.items():
        out[k] = tmp_path / f"{tag}_{p.name}"
        if k != "gds":                         # no GDS: its own row fails, the rows checked here do not read it
            out[k].write_text(p.read_text())
    return out


def _ok(rows, what) -> bool:
    return next(r["pass"] for r in rows if r["what"].endswith("." + what))


@pytest.mark.parametrize("rect,new", [("RECT 0 1.69 9.6 2.09", "RECT 0 1.69 9.12 2.09"),
                                      ("RECT 0 5.47 9.6 5.87", "RECT 0.48 5.47 9.6 5.87")])
def test_view_check_each_vddl_rect_full_width(tmp_path, rect, new):
    p = _view_copy(tmp_path, X1, "a")
    assert _ok(views.check_views(X1, p), "lef.VDDL_full_width")
    text = p["lef"].read_text()
    assert text.count(rect) == 1
    p["lef"].write_text(text.replace(rect, new))
    rows = views.check_views(X1, p)
    assert not _ok(rows, "lef.VDDL_full_width") and _ok(rows, "lef.VDDL_stripes_at_frame_heights")


def test_view_check_the_second_vddl_stripe_off_its_height(tmp_path):
    p = _view_copy(tmp_path, X1, "a")
    text = p["lef"].read_text()
    p["lef"].write_text(text.replace("RECT 0 5.47 9.6 5.87", "RECT 0 5.51 9.6 5.91"))
    assert not _ok(views.check_views(X1, p), "lef.VDDL_stripes_at_frame_heights")


@pytest.mark.parametrize("where", WHERE)
def test_every_lef_defines_the_site_alike_over_three_cells(tmp_path, where):
    v = {c: _view_copy(tmp_path, c, c) for c in CELLS}
    what = "views.every_lef_defines_the_site_alike"
    assert what not in {r["what"] for r in views.check_all_views(v) if not r["pass"]}
    lef = v[CELLS[at(where, 3)]]["lef"]
    lef.write_text(lef.read_text().replace("SIZE 0.48 BY 7.56", "SIZE 0.48 BY 3.78", 1))
    assert what in {r["what"] for r in views.check_all_views(v) if not r["pass"]}


@pytest.mark.parametrize("offset,ok", [(1.89, True), (5.67, True), (3.78, False)])
def test_pdn_m3_offset_on_either_vddl_pin_centre(offset, ok):
    assert SPEC["frame"]["vddl_pin_y_um"] == [1.89, 5.67]
    pdn = {"domains": [], "global_connections": [], "rings": [], "connects": [],
           "stripes": [{"layer": "Metal3", "nets": ["VDDL"], "offset": offset, "pitch": 7.56, "width": 0.4}]}
    cmp = spec.Comparison(SPEC["tolerance"]["rel"])
    spec.compare_pdn(SPEC, pdn, cmp)
    row = next(r for r in cmp.rows if r["what"] == "pdn.vddl_m3.offset is a frame VDDL pin centre")
    assert row["pass"] is ok


@pytest.mark.parametrize("where", WHERE + ("none",))
def test_block_main_fails_when_one_step_fails(monkeypatch, where):
    bad = None if where == "none" else run.STEPS[at(where, len(run.STEPS))]
    called = []

    def step(s):
        def f(c):
            called.append(s)
            return s != bad
        return f
    monkeypatch.setattr(run, "Ctx", lambda a: SimpleNamespace(cells=[], view_info=lambda: {}))
    monkeypatch.setattr(run, "FUNCS", {s: step(s) for s in run.STEPS})
    assert run.main(["all"]) == (0 if bad is None else 1)
    assert called == list(run.STEPS)          # every step runs, a failing one included


@pytest.mark.parametrize("where", WHERE)
def test_block_spec_step_fails_on_one_view_row(tmp_path, monkeypatch, where):
    rows = [{"what": f"views.c.check{i}", "pass": True, "actual": None} for i in range(5)]
    rows[at(where, 5)]["pass"] = False
    monkeypatch.setattr(run, "RESULTS", tmp_path)
    monkeypatch.setattr(run, "flow_cmd", lambda c: [])
    monkeypatch.setattr(run.spec, "check_all", lambda **kw: {"pass": True, "checked": 1, "failures": [], "rows": []})
    monkeypatch.setattr(run.views, "check_all_views", lambda v: rows)
    c = SimpleNamespace(view_info=lambda: {}, views={})
    assert run.step_spec(c) is False
    res = json.loads((tmp_path / "block_spec.json").read_text())
    assert [f["what"] for f in res["failures"]] == [f"views.c.check{at(where, 5)}"]
