"""Every least or greatest value the library judges, reports or writes is taken by value, not by position.

Each case feeds unequal inputs in several orders -- ascending, descending, and shuffled with the extreme in the
middle -- and states the expected least/greatest independently (a literal, or the sorted list's end), so that a
value taken as the first/last element, or min and max exchanged, fails in at least one order:
- the Monte Carlo summary (kuls.char.mc: delay min/max, static max, percentiles) and summarise() over samples in
  any seed order;
- the Verilog specify min:typ:max (kuls.views.verilog.delays) from tables whose extremes sit anywhere;
- the Liberty limits (kuls.views.liberty.limits: max_transition, max_capacitance, the input pin's capacitance),
  and input_voltage_range's top (the highest spot point of the vmin record);
- the lowest converting VDDL (kuls.char.vmin.find_vmin: the highest failing point above the bisection, with the
  spot points evaluated in either order);
- the bench's worst output levels on each plateau (kuls.char.bench.analyse_tran: the least X while A is high, the
  greatest while A is low);
- the block's STA: worst check (least slack) and peak slew/capacitance/fanout (kuls.block.readback);
- the fewest pin access points over placement phases (kuls.signoff.pinaccess.fewest), the core's narrowest margin
  (kuls.block.spec.core_margin), the sizing search's ranking (kuls.char.sizing.rank), and the independent
  Liberty check's expected limits (kuls.signoff.indep._limit_checks).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from kuls.block import readback, spec
from kuls.char import bench, mc, sizing, vmin
from kuls.char.bench import BenchSetup
from kuls.signoff import indep, pinaccess
from kuls.views import liberty, verilog

from helpers import orders, synthetic, synthetic_char

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"


DELAYS = [4.2e-9, 1.5e-9, 9.9e-9, 3.3e-9, 7.0e-9, 2.8e-9]      # least 1.5 ns, greatest 9.9 ns


# ---------------------------------------------------------------- Monte Carlo
@pytest.mark.parametrize("order", list(orders(DELAYS)))
def test_mc_delay_and_static_stats_by_value(order):
    xs = orders(DELAYS)[order]
    d = mc.delay_stats(xs)
    assert d["min"] == 1.5e-9 and d["max"] == 9.9e-9, (order, d)
    assert d["median"] == pytest.approx((3.3e-9 + 4.2e-9) / 2)
    s = mc.static_stats(xs)
    assert s["max"] == 9.9e-9 and s["median"] == pytest.approx(3.75e-9)
    assert s["p95"] == pytest.approx(float(np.percentile(DELAYS, 95)))
    assert mc.percentile(xs, 0) == 1.5e-9 and mc.percentile(xs, 100) == 9.9e-9


@pytest.mark.parametrize("order", list(orders(DELAYS)))
def test_mc_summary_of_samples_in_any_seed_order(order):
    """summarise() over sample records whose delays do not follow the seeds: the same min/max either way."""
    recs = [{"seed": s, "pass": True, "reasons": [], "delay_s": d, "static_w": d * 1e-3}
            for s, d in enumerate(orders(DELAYS)[order], 1)]
    summ = mc.summarise(CELL, "tt_0p30", 1, recs)
    assert summ["delay_s"]["min"] == 1.5e-9 and summ["delay_s"]["max"] == 9.9e-9
    assert summ["static_w"]["max"] == pytest.approx(9.9e-12)


# ---------------------------------------------------------------- Verilog specify min:typ:max
def _lib_with(rows_rise, rows_fall) -> liberty.Group:
    """The committed Liberty of the central cell with its cell_rise / cell_fall values replaced."""
    text = (ROOT / "cells" / CELL / f"{CELL}_typ_1p20V_0p40V_27C.lib").read_text()

    def values(rows):
        return "values ( \\\n" + ", \\\n".join('"' + ", ".join(f"{v:g}" for v in r) + '"' for r in rows) + " \\\n)"
    for kind, rows in (("cell_rise", rows_rise), ("cell_fall", rows_fall)):
        text = re.sub(rf"({kind} \(\w+\) \{{.*?)values \(.*?\)", lambda m: m.group(1) + values(rows), text, count=1,
                      flags=re.S)
    return liberty.parse(text)


TABLE = [5.0, 5.5, 6.1, 6.4, 6.9, 7.0, 8.1, 8.8, 9.3]       # least 5.0, greatest 9.3 (3 x 3)


@pytest.mark.parametrize("order", list(orders(TABLE)))
def test_verilog_specify_min_and_max_by_value(order):
    flat = orders(TABLE)[order]
    rows = [flat[0:3], flat[3:6], flat[6:9]]
    fall = [[v + 1.0 for v in r] for r in rows[::-1]]
    d = verilog.delays(_lib_with(rows, fall), CELL)
    assert d["rise"][0] == 5.0 and d["rise"][2] == 9.3, (order, d)
    assert d["fall"][0] == 6.0 and d["fall"][2] == 10.3, (order, d)


# ---------------------------------------------------------------- Liberty limits and input_voltage_range
SLEWS, LOADS = [0.5, 2.0, 6.0, 12.0], [2.0, 20.0, 100.0, 200.0]


@pytest.mark.parametrize("order", list(orders(SLEWS)))
def test_liberty_limits_by_value(order):
    lim = liberty.limits(orders(SLEWS)[order], orders(LOADS)[order], {"rise": 1.9, "fall": 2.3})
    assert lim == {"max_transition": 12.0, "max_capacitance": 200.0, "capacitance": 2.3}
    assert liberty.limits(SLEWS, LOADS, {"rise": 2.3, "fall": 1.9})["capacitance"] == 2.3


def test_liberty_writer_refuses_an_index_that_does_not_rise():
    data = synthetic_char()
    text = liberty.write_liberty(data)
    assert f"max_transition : {liberty.fmt(max(data['index_slew_ns']))};" in text
    assert f"max_capacitance : {liberty.fmt(max(data['index_load_ff']))};" in text
    bad = dict(data, index_slew_ns=data["index_slew_ns"][::-1])
    with pytest.raises(ValueError, match="does not rise strictly"):
        liberty.write_liberty(bad)


SPOTS = [0.3, 0.325, 0.35, 0.375, 0.4, 0.6]


@pytest.mark.parametrize("order", list(orders(SPOTS)))
def test_input_voltage_range_top_is_the_highest_spot_point(order):
    summary = {"schema": "kuls.vmin/2", "cases": {"tt_27C": {
        "corner": "mos_tt", "temp_c": 27.0, "vdd_v": 1.2, "vddl_factor": 1.0, "lowest_vddl_nominal_v": 0.295,
        "spot_check_pass": True, "spot_points": [{"vddl_nominal_v": v, "pass": True} for v in orders(SPOTS)[order]]}}}
    r = liberty.measured_vddl_range(summary, "mos_tt", 27.0, 1.2)
    assert r["input_voltage_range_v"] == [0.295, 0.6]


# ---------------------------------------------------------------- lowest converting VDDL
@pytest.mark.parametrize("reverse", [False, True])
def test_vmin_moves_above_the_highest_failing_point_whatever_the_evaluation_order(reverse):
    """Two failure windows above the bisection point, about 0.40 V and 0.50 V (no bisection point touches them,
    spot points do): the figure is the lowest VDDL above the HIGHER one, whichever was simulated first."""
    def ev(v):
        ok = v >= 0.2731 and not (0.395 <= v <= 0.405) and not (0.495 <= v <= 0.505)
        return {"pass": ok, "reasons": [] if ok else ["window"]}

    def pmap(f, xs):
        xs = list(xs)
        out = dict(zip(xs[::-1] if reverse else xs, map(f, xs[::-1] if reverse else xs)))
        return [out[x] for x in xs]
    r = vmin.find_vmin(ev, pmap=pmap)
    assert r["bisection_vddl_nominal_v"] == 0.275
    assert r["lowest_vddl_nominal_v"] == 0.51 and r["refined"]
    assert [p["vddl_nominal_v"] for p in r["spot_points"] if not p["pass"]] == [0.4, 0.5]


# ---------------------------------------------------------------- the bench's worst levels
@pytest.mark.parametrize("where", ["early", "middle", "late"])
def test_bench_worst_levels_on_each_plateau_by_value(where):
    """A dip of X while A is high and a bump while A is low, early, mid-way or late in the plateau: the judged
    levels are the least and the greatest there, wherever they fall."""
    s = BenchSetup()
    w = synthetic(s, 5e-9, 20e-9, -1e-9, -1e-9)
    t, x = w["time"], w["v(x)"].copy()
    t0, T = s.t0, s.period_s
    frac = {"early": 0.1, "middle": 0.5, "late": 0.9}[where]
    for end, sign, depth in ((t0 + T / 2, -1, 0.3), (t0 + T, +1, 0.2)):
        tc = end - bench.PLATEAU * (1 - frac)
        x = x + sign * depth * np.exp(-((t - tc) / (0.02 * bench.PLATEAU)) ** 2)
    w["v(x)"] = x
    f = bench.analyse_tran(w, s)
    assert f["x_at_a_high_v"] == pytest.approx(1.2 - 0.3, abs=0.01), (where, f["x_at_a_high_v"])
    assert f["x_at_a_low_v"] == pytest.approx(0.2, abs=0.01), (where, f["x_at_a_low_v"])


# ---------------------------------------------------------------- the block's STA
ROWS = [("u1/X", 0.5, 0.31, 0.19), ("u2/Y", 0.5, 0.47, 0.03), ("u3/Q", 0.5, 0.12, 0.38), ("u4/A", 0.5, 0.44, 0.06)]


def _sta(rows) -> str:
    def block(name):
        return "\n".join([f"KULS begin {name}", "max slew", "",
                          *[f"{p} {lim} {v} {s} (MET)" for p, lim, v, s in rows], f"KULS end {name}"])
    return "\n".join([block("checks"), block("census")])


@pytest.mark.parametrize("order", ["ascending slack", "descending slack", "worst in the middle"])
def test_sta_worst_check_and_peak_by_value(order):
    by = sorted(ROWS, key=lambda r: r[3])
    rows = {"ascending slack": by, "descending slack": by[::-1], "worst in the middle": [by[2], by[0], by[3], by[1]]}[order]
    r = readback.parse_sta(_sta(rows))
    assert r["worst"]["slew"]["pin"] == "u2/Y" and r["worst"]["slew"]["slack"] == 0.03
    assert r["peak"]["slew"]["pin"] == "u2/Y" and r["peak"]["slew"]["value"] == 0.47
    assert readback.least_slack([]) is None and readback.peak_value([]) is None


# ---------------------------------------------------------------- pin access, floorplan, sizing, indep
@pytest.mark.parametrize("order", [0, 1, 2])
def test_fewest_access_points_over_phases(order):
    counts = [{"A": 6, "X": 4}, {"A": 3, "X": 7}, {"A": 5, "X": 2}]
    perm = [counts, counts[::-1], [counts[1], counts[2], counts[0]]][order]
    cfg = {f"orfs{i}": {p: {"all": n} for p, n in c.items()} for i, c in enumerate(perm)}
    assert pinaccess.fewest(cfg, ["A", "X"]) == {"A": 3, "X": 2}


@pytest.mark.parametrize("die,core,want", [
    ([0, 0, 100, 100], [23.5, 30, 70, 80], 20.0),      # the top edge narrowest
    ([0, 0, 100, 100], [30, 24, 75, 70], 24.0),        # the bottom
    ([0, 0, 100, 100], [40, 40, 73, 75], 25.0),        # the right
    ([0, 0, 100, 100], [19, 40, 70, 70], 19.0),        # the left
])
def test_core_margin_is_the_narrowest_edge(die, core, want):
    assert spec.core_margin(die, core) == pytest.approx(want)


@pytest.mark.parametrize("order", list(orders([3.0, 0.5, 2.0, 7.5, 1.25])))
def test_sizing_ranks_by_cost(order):
    costs = orders([3.0, 0.5, 2.0, 7.5, 1.25])[order]
    recs = [{"id": i, "cost": c} for i, c in enumerate(costs)]
    assert [r["cost"] for r in sizing.rank(recs)] == [0.5, 1.25, 2.0, 3.0, 7.5]


@pytest.mark.parametrize("order", list(orders(SLEWS)))
def test_indep_expects_the_largest_index_for_each_limit(order):
    """The independent Liberty check's own expectation of max_transition / max_capacitance is the largest
    characterised index, wherever it stands; the smallest index given as the limit fails."""
    lib = {"pins": {"A": {"max_transition": 12.0e-9}, "X": {"max_capacitance": 200e-15}},
           "default_max_transition": 12.0e-9,
           "tables": [{"related_pin": "A", "pin": "X", "slew": [v * 1e-9 for v in orders(SLEWS)[order]],
                       "load": [v * 1e-15 for v in orders(LOADS)[order]]}]}
    checks = indep._limit_checks(lib)
    assert len(checks) == 3 and all(c["pass"] for c in checks), checks
    lib["pins"]["A"]["max_transition"] = 0.5e-9
    assert not indep._limit_checks(lib)[0]["pass"]
