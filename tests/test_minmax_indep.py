"""Least, greatest and worst values of the independent checks (kuls/signoff/indep.py, kuls/signoff/indep_bench.py)
taken by value, and their aggregate verdicts failing on exactly one failing item.

Synthetic inputs only (no ngspice, no build file): each least/greatest value is fed unequal inputs ascending,
descending and with the extremes in the middle (orders(), as in tests/test_minmax.py), and the expected answer is
a literal, so that min and max exchanged, or a value taken by position, fails in at least one order. Each verdict
over several items has a case where exactly one item fails -- first, in the middle, last -- and must fail.

indep.py
- _cap_checks: the expected plain A.capacitance is the larger of the simulated rise and fall means (rise and fall
  2.0 / 2.6 fF apart, either edge the larger, each over five points in any order); a Liberty giving the larger
  passes, the smaller fails; the "min of rise/fall" wrong value is the smaller; the note's spread is least..greatest;
- summary(): worst_agreement_pct is the largest |diff_pct| per entry (signed values, several entries interleaved),
  printed by print_report; a wrong kind caught at exactly one point is "told apart at some points only", never
  "never told apart";
- _table_checks: the "table min" / "table max" wrong values are the table's least / greatest figure wherever they
  sit (what the report lists as caught / not caught);
- _limit_checks: the "smallest index" wrong value of each limit is the least index in any order (the expectation
  itself, the largest index, is tests/test_minmax.py's);
- vmin_range: the range top is the highest spot point in any order; one failing spot point (first, middle, last)
  leaves no range;
- _range_checks: one range end that does not convert fails its check, in either order of the runs; one
  output_voltage_range end off fails;
- _sense_checks: one incomplete simulated edge (first, middle, last point; rise or fall) fails the sense check;
- _table (the reader): one row of the wrong length, one index step that does not increase (first, middle, last)
  refuse the table (the compared corners are taken by position, which this makes the least and greatest index);
- run() / main(): the verdict and the exit code fail on exactly one failing check (first, middle, last, or a run
  error alone); run_row() likewise on a row cell.
indep_bench.py
- verdict(): exactly one output level off its rail (first, middle, last), one delay not positive, duty just outside
  either bound fails the cell;
- check_bench_json(): exactly one wrong condition (first, middle, last) fails the conditions check;
- compare_report(): exactly one corner row missing (first, middle, last) fails the table's corner check;
- run() / main(): pass, n_failed and the exit code on exactly one failing check (first, middle, last);
- switch_deck(): the judged output levels are the least X on the A-high plateau (MIN) and the greatest on the
  A-low one (MAX) -- ngspice measures them, so the deck's text is what is checked here.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from kuls.signoff import indep
from kuls.signoff import indep_bench as ib

from helpers import orders

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"
TAP = "kuls_tap"
FF, NS = 1e-15, 1e-9


ORDERS = ["ascending", "descending", "extremes in the middle"]
WHERE = {"first": 0, "middle": 2, "last": 4}           # the one failing item among five


# ================================================================================================ indep.py

# ---------------------------------------------------------------- A's capacitance: the larger of rise and fall
SMALL = [1.8, 1.9, 2.0, 2.1, 2.2]      # fF, mean 2.0
LARGE = [2.4, 2.5, 2.6, 2.7, 2.8]      # fF, mean 2.6


def _cap_sim(rise_ff: list, fall_ff: list) -> dict:
    pts = {}
    for k, (r, f) in enumerate(zip(rise_ff, fall_ff)):
        pts[f"p{k}"] = {"slew": (k + 1) * NS, "load": 1e-14,
                        "rise": {"complete": True, "cap_f": r * FF}, "fall": {"complete": True, "cap_f": f * FF}}
    return {"points": pts}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_capacitance_expected_is_the_larger_edge_mean(larger, order):
    big, small = orders(LARGE)[order], orders(SMALL)[order][::-1]
    rise, fall = (big, small) if larger == "rise" else (small, big)
    sim = _cap_sim(rise, fall)
    a = {"rise_capacitance": (2.6 if larger == "rise" else 2.0) * FF,
         "fall_capacitance": (2.0 if larger == "rise" else 2.6) * FF}
    good = {c["entry"]: c for c in indep._cap_checks({"pins": {"A": dict(a, capacitance=2.6 * FF)}}, sim)}
    c = good["A.capacitance"]
    assert c["simulated"] == pytest.approx(2.6), (larger, order, c)
    assert c["pass"], c
    assert "min of rise/fall (min for max)" in c["catches"], c
    assert c["note"] == "simulated input capacitance over the points: 1.8..2.8 fF", c["note"]
    assert good[f"A.{larger}_capacitance"]["simulated"] == pytest.approx(2.6)
    assert good[f"A.{'fall' if larger == 'rise' else 'rise'}_capacitance"]["simulated"] == pytest.approx(2.0)
    assert all(x["pass"] for x in good.values()), good
    # the smaller mean written as the plain capacitance: only that check fails
    bad = indep._cap_checks({"pins": {"A": dict(a, capacitance=2.0 * FF)}}, sim)
    assert [x["entry"] for x in bad if not x["pass"]] == ["A.capacitance"], bad


# ---------------------------------------------------------------- summary(): the worst agreement per entry
DIFF_DELAY = [0.12, -0.39, 0.05, -0.2, 0.31]        # worst |.| 0.39 (the largest signed value is 0.31)
DIFF_CAP = [-0.21, 0.07, 0.15, -0.02, 0.1]          # worst 0.21 (the largest signed value is 0.15)
DIFF_ENERGY = [0.3, -0.46, 0.01, 0.44, -0.1]        # worst 0.46


def _diff_check(entry: str, kind: str, d: float, catches=(), misses=()) -> dict:
    return {"name": f"{entry}@{d}", "entry": entry, "kind": kind, "diff_pct": d, "pass": True,
            "catches": list(catches), "does_not_catch": list(misses)}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("where", list(WHERE))
def test_summary_worst_agreement_is_the_largest_disagreement(order, where):
    dd, dc, de = orders(DIFF_DELAY)[order], orders(DIFF_CAP)[order][::-1], orders(DIFF_ENERGY)[order]
    checks = [{"name": "not simulated", "entry": "cell_rise", "kind": "delay", "diff_pct": None, "pass": False,
               "catches": [], "does_not_catch": []},
              {"name": "limit", "entry": "cell_rise", "kind": "limit", "diff_pct": 50.0, "pass": True,
               "catches": [], "does_not_catch": []}]
    for k in range(5):
        told = "transposed" if k == WHERE[where] else None
        checks.append(_diff_check("cell_rise", "delay", dd[k], ["x2"] + ([told] if told else []),
                                  ["table min (min for max)"] + ([] if told else ["transposed"])))
        checks.append(_diff_check("A.capacitance", "capacitance", dc[k]))
        checks.append(_diff_check("rise_power[VDD]", "energy", de[k]))
    s = indep.summary(checks)
    assert s["cell_rise"]["worst_agreement_pct"] == 0.39, (order, s["cell_rise"])
    assert s["A.capacitance"]["worst_agreement_pct"] == 0.21, (order, s["A.capacitance"])
    assert s["rise_power[VDD]"]["worst_agreement_pct"] == 0.46, (order, s["rise_power[VDD]"])
    assert [s[e]["points"] for e in ("cell_rise", "A.capacitance", "rise_power[VDD]")] == [5, 5, 5]
    assert s["cell_rise"]["never_told_apart"] == ["table min (min for max)"], s["cell_rise"]
    assert s["cell_rise"]["told_apart_at_some_points_only"] == ["transposed"], s["cell_rise"]


def test_print_report_prints_the_worst_agreement(capsys):
    checks = [_diff_check("cell_fall", "delay", d) for d in orders(DIFF_DELAY)["extremes in the middle"]]
    indep.print_report({"checks": [], "summary": indep.summary(checks)})
    out = capsys.readouterr().out
    assert re.search(r"cell_fall\s+5 pts  worst 0\.390 %", out), out


# ---------------------------------------------------------------- table min / max as wrong values
TABLE_NS = [5.0, 5.1, 6.1, 6.4, 6.9, 7.0, 8.1, 8.8, 9.3]     # least 5.0 (5.1 within 2.5 % of it), greatest 9.3
SLEW = [1e-9, 2e-9, 4e-9]
LOAD = [1e-15, 1e-14, 1e-13]


@pytest.mark.parametrize("order", ORDERS)
def test_table_min_and_max_wrong_values_by_value(order):
    flat = orders(TABLE_NS)[order]
    rows = [[v * NS for v in flat[3 * i:3 * i + 3]] for i in range(3)]
    lib = {"tables": [{"kind": "cell_rise", "pin": "X", "related_pin": "A", "pg": None, "slew": SLEW, "load": LOAD,
                       "v": rows}]}
    sim = {"points": {f"{s!r},{c!r}": {"rise": {"complete": True, "delay_s": rows[i][j]},
                                        "fall": {"complete": True, "delay_s": rows[i][j]}}
                      for i, s in enumerate(SLEW) for j, c in enumerate(LOAD)}}
    checks = indep._table_checks(lib, sim)
    assert len(checks) == 5 and all(c["pass"] for c in checks), checks
    seen = set()
    for c in checks:
        v = round(c["liberty"], 6)
        seen.add(v)
        lo, hi = "table min (min for max)", "table max (max for min)"
        if v == 5.0:
            assert lo not in c["catches"] + c["does_not_catch"], (order, c)
        elif v == 5.1:
            assert lo in c["does_not_catch"], (order, c)
        else:
            assert lo in c["catches"], (order, c)
        if v == 9.3:
            assert hi not in c["catches"] + c["does_not_catch"], (order, c)
        else:
            assert hi in c["catches"], (order, c)
    assert seen & {5.0, 5.1, 9.3}, (order, seen)     # an extreme (or its neighbour) is compared in every order


# ---------------------------------------------------------------- limits: the smallest index as the wrong value
SLEWS_NS, LOADS_FF = [0.5, 2.0, 6.0, 12.0], [2.0, 20.0, 100.0, 200.0]


@pytest.mark.parametrize("order", ORDERS)
def test_limit_wrong_value_is_the_smallest_index(order):
    lib = {"pins": {"A": {"max_transition": 12.0 * NS}, "X": {"max_capacitance": 200 * FF}},
           "default_max_transition": 12.0 * NS,
           "tables": [{"related_pin": "A", "pin": "X", "slew": [v * NS for v in orders(SLEWS_NS)[order]],
                       "load": [v * FF for v in orders(LOADS_FF)[order][::-1]]}]}
    checks = indep._limit_checks(lib)
    assert [c["simulated"] for c in checks] == ["12 ns", "12 ns", "200 fF"], checks
    for c in checks:
        assert c["pass"] and "smallest index (min for max)" in c["catches"], (order, c)


# ---------------------------------------------------------------- vmin: the range top and the spot verdict
SPOTS = [0.3, 0.325, 0.35, 0.375, 0.4, 0.6]


def _vmin(spots: list[float], fail_at: int | None = None) -> dict:
    pts = [{"vddl_nominal_v": v, "pass": k != fail_at} for k, v in enumerate(spots)]
    return {"schema": "kuls.vmin/2", "resolution_v": 0.005, "cases": {"tt_27C": {
        "corner": "mos_tt", "temp_c": 27.0, "vdd_v": 1.2, "vddl_factor": 1.0, "lowest_vddl_nominal_v": 0.295,
        "spot_check_pass": True, "spot_points": pts}}}


def _range_lib(lo: float, hi: float, ov=(1.2, 1.2)) -> dict:
    return {"pins": {"A": {"input_voltage_range": (lo, hi)}, "X": {"output_voltage_range": tuple(ov)}}}


def _conv(v: float, ok: bool) -> dict:
    return {"vddl": v, "converts": ok, "rise": {"complete": ok, **({} if ok else {"why": "X stays low"})},
            "fall": {"complete": True}}


@pytest.mark.parametrize("order", ORDERS)
def test_vmin_range_top_is_the_highest_spot_point(order):
    lo, hi, why = indep.vmin_range(_vmin(orders(SPOTS)[order]))
    assert (lo, hi) == (0.295, 0.6), (order, lo, hi, why)
    sim = {"vrange": [_conv(0.295, True), _conv(0.6, True)]}
    got = {c["name"].split(" (")[0]: c["pass"] for c in indep._range_checks(_range_lib(0.295, 0.6), sim,
                                                                              _vmin(orders(SPOTS)[order]))}
    assert all(got.values()), got
    low_top = indep._range_checks(_range_lib(0.295, 0.4), {"vrange": [_conv(0.295, True), _conv(0.4, True)]},
                                  _vmin(orders(SPOTS)[order]))
    assert [c["name"].split(" (")[0] for c in low_top if not c["pass"]] == ["A.input_voltage_range high end vs "
                                                                            "measured"], low_top


@pytest.mark.parametrize("where", ["first", "middle", "last"])
@pytest.mark.parametrize("order", ORDERS)
def test_vmin_range_one_failing_spot_point_leaves_no_range(order, where):
    spots = orders(SPOTS)[order]
    at = {"first": 0, "middle": 2, "last": len(spots) - 1}[where]
    lo, hi, why = indep.vmin_range(_vmin(spots, at))
    assert (lo, hi) == (None, None) and "a spot point above the lowest VDDL fails" in why, (lo, hi, why)
    checks = indep._range_checks(_range_lib(0.295, 0.6), {"vrange": [_conv(0.295, True), _conv(0.6, True)]},
                                 _vmin(spots, at))
    assert not next(c for c in checks if c["name"].startswith("A.input_voltage_range high end"))["pass"]


@pytest.mark.parametrize("runs", ["low end first", "high end first"])
@pytest.mark.parametrize("bad_end", [0.295, 0.6])
def test_one_range_end_not_converting_fails(bad_end, runs):
    conv = [_conv(0.295, bad_end != 0.295), _conv(0.6, bad_end != 0.6)]
    sim = {"vrange": conv if runs == "low end first" else conv[::-1]}
    checks = indep._range_checks(_range_lib(0.295, 0.6), sim, _vmin(SPOTS))
    failed = [c["name"].split(" (")[0] for c in checks if not c["pass"]]
    assert failed == [f"converts at VDDL {bad_end:g} V"], failed


@pytest.mark.parametrize("ov, ok", [((1.2, 1.2), True), ((0.4, 1.2), False), ((1.2, 0.4), False)])
def test_output_voltage_range_each_end_judged(ov, ok):
    checks = indep._range_checks(_range_lib(0.295, 0.6, ov), {"vrange": [_conv(0.295, True), _conv(0.6, True)]},
                                 _vmin(SPOTS))
    c = next(c for c in checks if c["name"].startswith("X.output_voltage_range"))
    assert c["pass"] is ok, c


# ---------------------------------------------------------------- sense: X follows A at every simulated edge
SENSE_LIB = {"timing": [{"pin": "X", "related_pin": "A", "sense": "positive_unate", "type": "combinational"}],
             "pins": {"X": {"function": "A"}}}


@pytest.mark.parametrize("edge", ["rise", "fall", None])
@pytest.mark.parametrize("where", list(WHERE))
def test_sense_fails_on_one_incomplete_edge(where, edge):
    pts = {}
    for k in range(5):
        pts[f"p{k}"] = p = {"rise": {"complete": True}, "fall": {"complete": True}}
        if edge and k == WHERE[where]:
            p[edge] = {"complete": False, "why": "X ends the half period at 0.6 V"}
    c, = indep._sense_checks(SENSE_LIB, {"points": pts})
    assert c["pass"] is (edge is None), (where, edge, c)


# ---------------------------------------------------------------- the reader: rows and indices
def _tpl(idx1: list, idx2: list) -> dict:
    t = indep.Group("lu_table_template", ["t"])
    t.simple = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}
    t.complex = {"index_1": [[", ".join(map(str, idx1))]], "index_2": [[", ".join(map(str, idx2))]]}
    return {"t": t}


def _tab(rows: list[str]) -> indep.Group:
    g = indep.Group("cell_rise", ["t"])
    g.complex = {"values": [rows]}
    return g


UNITS = {"time": NS, "cap": FF}
ROWS5 = ["1, 2, 3", "4, 5, 6", "7, 8, 9", "10, 11, 12", "13, 14, 15"]


def test_reader_reads_a_good_table():
    t = indep._table(_tab(ROWS5), _tpl([0.5, 1, 2, 4, 8], [1, 10, 100]), NS, UNITS, "w")
    assert t["slew"] == pytest.approx([0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9])
    assert t["load"] == pytest.approx([1e-15, 1e-14, 1e-13]) and t["v"][4][2] == pytest.approx(15e-9)


@pytest.mark.parametrize("where", list(WHERE))
def test_reader_refuses_one_short_row(where):
    rows = list(ROWS5)
    rows[WHERE[where]] = "1, 2"
    with pytest.raises(indep.LibertyError, match="do not fit"):
        indep._table(_tab(rows), _tpl([0.5, 1, 2, 4, 8], [1, 10, 100]), NS, UNITS, "w")


@pytest.mark.parametrize("axis", [1, 2])
@pytest.mark.parametrize("idx", [[0.5, 0.4, 2, 4, 8], [0.5, 1, 1, 4, 8], [0.5, 1, 2, 4, 3]],
                         ids=["first step", "middle step", "last step"])
def test_reader_refuses_one_index_step_that_does_not_increase(idx, axis):
    good = [0.5, 1, 2, 4, 8]
    rows = ["1, 2, 3, 4, 5"] * 5
    tpl = _tpl(idx, good) if axis == 1 else _tpl(good, idx)
    with pytest.raises(indep.LibertyError, match="does not increase"):
        indep._table(_tab(rows), tpl, NS, UNITS, "w")


# ---------------------------------------------------------------- run(), main(): the verdict over all checks
def _checks(fail_at: int | None, n: int = 5) -> list[dict]:
    return [indep._plain(f"check {k}", "conditions", k != fail_at, 1, 1) for k in range(n)]


@pytest.fixture
def fake_indep(monkeypatch):
    state = {"fail_at": None, "errors": {}}
    monkeypatch.setattr(indep, "simulate", lambda lib, netlist, cell, out, jobs=2: {
        "errors": dict(state["errors"]), "wall_s": 0.0, "runs": {}, "points": {}})
    monkeypatch.setattr(indep, "compare", lambda lib, sim, vmin: _checks(state["fail_at"]))
    return state


@pytest.mark.parametrize("where", [None, "first", "middle", "last", "a run error alone"])
def test_indep_run_and_main_fail_on_exactly_one_failing_check(fake_indep, tmp_path, where):
    if where == "a run error alone":
        fake_indep["errors"] = {"arc_2fF_3pt": "ngspice failed"}
    else:
        fake_indep["fail_at"] = WHERE.get(where)
    lib = indep.default_lib(CELL)
    rep = indep.run(CELL, lib.read_text(), tmp_path / "n.spice", 1, tmp_path, None)
    assert rep["pass"] is (where is None), (where, [c["name"] for c in rep["checks"] if not c["pass"]])
    out = tmp_path / "rep.json"
    rc = indep.main(["--cell", CELL, "--lib", str(lib), "--netlist", str(tmp_path / "n.spice"),
                     "--vmin", str(tmp_path / "none.json"), "--out", str(tmp_path), "--report", str(out)])
    assert rc == (0 if where is None else 1) and json.loads(out.read_text())["pass"] is (where is None)


ROW_DAMAGE = {"first": ("voltage_map (VDD, 1.2);", "voltage_map (VDD, 1.3);", "voltage_map VDD (V)"),
              "middle": ("area : 7.2576;", "area : 8.0;", "area = the LEF's SIZE (um2)"),
              "last": ("cell_leakage_power : 0;", "cell_leakage_power : 5;",
                       "cell_leakage_power = the sum of leakage_power (W)")}


@pytest.mark.parametrize("where", [None, "first", "middle", "last"])
def test_indep_run_row_fails_on_exactly_one_failing_check(monkeypatch, tmp_path, where):
    net = tmp_path / f"{TAP}.spice"
    net.write_text(f".subckt {TAP} VDD VDDL VSS\n.ends {TAP}\n")
    monkeypatch.setattr(indep, "magic_extract", lambda gds, cell, folder: net)
    monkeypatch.setattr(indep, "_run", lambda out, name, deck, netlist: {"meas": {"i_hi": 0.0, "i_lo": 0.0},
                                                                         "runtime_s": 0.0})
    text = (ROOT / "cells" / TAP / f"{TAP}_typ_1p20V_0p40V_27C.lib").read_text()
    lef = (ROOT / "cells" / TAP / f"{TAP}.lef").read_text()
    if where:
        old, new, name = ROW_DAMAGE[where]
        assert old in text
        text = text.replace(old, new)
    rep = indep.run_row(TAP, text, tmp_path / f"{TAP}.gds", lef, tmp_path)
    failed = [k for k, c in enumerate(rep["checks"]) if not c["pass"]]
    assert rep["pass"] is (where is None), [rep["checks"][k] for k in failed]
    if where:
        assert len(failed) == 1 and rep["checks"][failed[0]]["name"] == name, [rep["checks"][k] for k in failed]
        k, n = failed[0], len(rep["checks"])
        assert {"first": k == 0, "middle": 0 < k < n - 1, "last": k == n - 1}[where], (k, n)


# ================================================================================================ indep_bench.py

GOOD_F = {"duty": 0.5, "x_at_a_high_v": 1.19, "static_x_at_a_high_v": 1.195, "x_at_a_low_v": 0.01,
          "static_x_at_a_low_v": 0.005, "x_edges": 2, "delay_rise_s": 9.35e-9, "delay_fall_s": 9.9e-9}


@pytest.mark.parametrize("key, value", [
    ("x_at_a_high_v", 1.0), ("static_x_at_a_high_v", 1.07), ("x_at_a_low_v", 0.13), ("static_x_at_a_low_v", 0.2),
    ("delay_rise_s", 0.0), ("delay_fall_s", -1e-12), ("duty", 0.449), ("duty", 0.551), ("x_edges", 3)],
    ids=["level first", "level 2nd", "level 3rd", "level last", "rise delay", "fall delay", "duty below",
         "duty above", "edges"])
def test_bench_verdict_fails_on_exactly_one_bad_figure(key, value):
    assert ib.verdict(GOOD_F) == (True, [])
    ok, why = ib.verdict(dict(GOOD_F, **{key: value}))
    assert not ok and len(why) == 1 and (key if key != "x_edges" else "crosses VDD/2 3 times") in why[0], why


@pytest.mark.parametrize("duty", [0.45, 0.55, 0.5])
def test_bench_verdict_duty_bounds_inclusive(duty):
    assert ib.verdict(dict(GOOD_F, duty=duty))[0]


def _bench_json(netlist: Path, corner: str = "mos_tt") -> dict:
    return {"corner": corner, "temp_c": 27.0, "netlist_kind": "pex", "netlist": str(netlist),
            "setup": {"vdd": 1.2, "vddl": 0.4, "freq_hz": 1e6, "edge_s": 10e-9, "cload_f": 100e-15, "temp_c": 27.0,
                      "corner": corner},
            "judge": {"pass": True, "reasons": []},
            "figures": {"delay_rise_s": 9.5e-9, "delay_fall_s": 9.7e-9, "delay_s": 9.6e-9, "energy_rise_j": 19e-15,
                        "energy_fall_j": 21e-15, "energy_j": 20e-15, "energy_vdd_j": 15e-15, "energy_vddl_j": 5e-15,
                        "edp_js": 9.6e-9 * 20e-15, "static_a_high_w": 1.0e-9, "static_a_low_w": 0.4e-9,
                        "static_w": 0.7e-9, "static_a_high_vdd_w": 0.9e-9, "static_a_high_vddl_w": 0.1e-9,
                        "static_a_low_vdd_w": 0.3e-9, "static_a_low_vddl_w": 0.1e-9, "duty": 0.5}}


@pytest.mark.parametrize("where, edit", [
    (None, None), ("first", lambda j: j.update(corner="mos_ss")),
    ("middle", lambda j: j["setup"].update(freq_hz=2e6)), ("last", lambda j: j.update(netlist_kind="schematic"))])
def test_bench_json_conditions_fail_on_exactly_one_wrong_condition(tmp_path, where, edit):
    net = tmp_path / "c.pex.spice"
    net.write_text(".subckt c A X VDD VDDL VSS\n.ends c\n")
    j = _bench_json(net)
    if edit:
        edit(j)
    checks = ib.check_bench_json({"mos_tt": j}, net, ["mos_tt"])
    cond = next(c for c in checks if c["name"].startswith("bench JSON conditions"))
    assert cond["pass"] is (where is None) and len(cond["reasons"]) == (0 if where is None else 1), cond
    assert all(c["pass"] for c in checks if c is not cond), [c for c in checks if not c["pass"]]


CORNERS3 = ("c1", "c2", "c3")
ROW = "| {c} | 9.60 (9.50 / 9.70) | 20.0 | 0.700 | 192 | 0.500 | yes |"


def _report(rows: list[str]) -> str:
    return "\n".join(["# cell", "", "## Bench (1 MHz, 50 %, 10 ns edges, 100 fF; VDD 1.2 V, VDDL 0.4 V, 27 °C)", "",
                      "| corner | delay ns (rise / fall) | E/transition fJ | static nW | EDP fJ·ns | duty | converts |",
                      "|---|---|---|---|---|---|---|", *[ROW.format(c=c) for c in rows], "", "## Next", ""])


@pytest.mark.parametrize("where", [None, "first", "middle", "last", "extra"])
def test_report_fails_on_exactly_one_corner_row_missing(tmp_path, where):
    bench = {c: _bench_json(tmp_path / "n", c) for c in CORNERS3}
    sim = {"corners": {c: {"figures": dict(bench[c]["figures"]), "converts": True} for c in CORNERS3}}
    rows = list(CORNERS3) + (["c4"] if where == "extra" else [])
    if where in ("first", "middle", "last"):
        rows.pop({"first": 0, "middle": 1, "last": 2}[where])
    checks = ib.compare_report(_report(rows), bench, sim, CORNERS3)
    failed = [c["name"] for c in checks if not c["pass"]]
    assert failed == ([] if where is None else ["report bench table has exactly the simulated corners"]), failed


def _sim_bench() -> dict:
    f = {"energy_rise_j": 19e-15, "energy_fall_j": 21e-15, "check_energy_integ_rise_j": 19e-15,
         "check_energy_integ_fall_j": 21e-15}
    return {"dut": {"subckt": "c", "ports": []}, "wall_s": 0.0, "cached": True,
            "corners": {c: {"figures": dict(f), "converts": True, "reasons": [], "runtime_s": {}} for c in ib.CORNERS}}


def _bchecks(names: list[str], fail: str | None) -> list[dict]:
    return [{"corner": "mos_tt", "name": n, "kind": "exact", "bench": 1, "simulated": 1, "pass": n != fail,
             "catches": [], "does_not_catch": []} for n in names]


@pytest.mark.parametrize("where", [None, "first", "middle", "last"])
def test_bench_run_and_main_fail_on_exactly_one_failing_check(monkeypatch, tmp_path, where):
    fail = {"first": "json 0", "middle": "fig 1", "last": "report 1", None: None}[where]
    monkeypatch.setattr(ib, "simulate", lambda *a, **k: _sim_bench())
    monkeypatch.setattr(ib, "check_bench_json", lambda bench, netlist, corners: _bchecks(["json 0", "json 1"], fail))
    monkeypatch.setattr(ib, "compare_figures", lambda bench, sim: _bchecks(["fig 0", "fig 1", "fig 2"], fail))
    monkeypatch.setattr(ib, "compare_report", lambda text, bench, sim, corners: _bchecks(["report 0", "report 1"],
                                                                                         fail))
    net, report = tmp_path / "c.pex.spice", tmp_path / "c.md"
    net.write_text(".subckt c A X VDD VDDL VSS\n.ends c\n")
    report.write_text("# c\n")
    rep = ib.run("c", net, tmp_path, report, 1, ib.CORNERS, tmp_path)
    names = [c["name"] for c in rep["checks"]]
    assert names == ["json 0", "json 1", "fig 0", "fig 1", "fig 2", "report 0", "report 1"]
    assert rep["pass"] is (where is None) and rep["n_failed"] == (0 if where is None else 1), rep
    out = tmp_path / "out.json"
    rc = ib.main(["--cell", "c", "--netlist", str(net), "--results", str(tmp_path), "--report", str(report),
                  "--json", str(out)])
    assert rc == (0 if where is None else 1) and json.loads(out.read_text())["pass"] is (where is None)


def test_bench_deck_measures_the_least_high_and_the_greatest_low_level(tmp_path):
    """x_at_a_high_v is the least X over the end of the A-high plateau, x_at_a_low_v the greatest over the end of
    the A-low one (ngspice's MIN / MAX): a MAX for the high level would hide a dip, a MIN for the low one a bump."""
    net = tmp_path / "c.pex.spice"
    net.write_text(".subckt c A X VDD VDDL VSS\n.ends c\n")
    deck = ib.switch_deck(net, "c", "mos_tt")
    t0 = (ib.TD_S + (ib.NPER - 1) * ib.PERIOD_S) * 1e9
    hi = re.search(r"^\.meas tran x_hi (\w+) v\(nout\) FROM=(\S+)n TO=(\S+)n$", deck, re.M)
    lo = re.search(r"^\.meas tran x_lo (\w+) v\(nout\) FROM=(\S+)n TO=(\S+)n$", deck, re.M)
    assert hi and lo, deck
    assert hi.group(1) == "MIN" and lo.group(1) == "MAX", (hi.group(0), lo.group(0))
    assert [float(x) for x in hi.groups()[1:]] == pytest.approx([t0 + 500 - 50, t0 + 500])
    assert [float(x) for x in lo.groups()[1:]] == pytest.approx([t0 + 1000 - 50, t0 + 1000])
    f = ib.figures({"switch": {"x_hi": 1.19, "x_lo": 0.01, "dqhi_rise": 0.0, "dqhi_fall": 0.0, "dqlo_rise": 0.0,
                               "dqlo_fall": 0.0, "ihi_rise": 0.0, "ihi_fall": 0.0, "ilo_rise": 0.0, "ilo_fall": 0.0},
                    "static": {f"{p}_{k}": 0.0 for p in ("i_hi", "i_lo", "x") for k in ("a1", "a0")}})
    assert (f["x_at_a_high_v"], f["x_at_a_low_v"]) == (1.19, 0.01)
