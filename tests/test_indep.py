"""Independent check of the Liberty (kuls/signoff/indep.py, decks tests/indep/): its own reader (units, thresholds,
templates), the live comparison of the committed Liberty with the independent bench, a case just past each
tolerance on each side, damaged Liberty copies (units, x2, swapped edge / sense / pg pin / state, min for max,
one row clamped by 5 %, limits, voltage range) and damaged generators (tests/cases/indep/*.patch applied to a copy
of kuls/, the views rebuilt with the project's own entry points) that must fail.

Runs are reused from build/indep/<cell>/runs/ while deck and netlist are unchanged: a damage that leaves the
simulated points alone costs no simulation. Real runs here: the committed Liberty's points (~40 s at 2 jobs, once),
a Liberty declaring other slew thresholds, one declaring ps, a range end the cell does not convert at, and the
generator cases (two characterisations, ~45 s each)."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from helpers import imported_modules

from kuls.signoff import indep

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"
OUT = ROOT / "build" / "indep" / CELL
CASES = ROOT / "tests" / "cases" / "indep"
TABLES = [("cell_rise", None), ("cell_fall", None), ("rise_transition", None), ("fall_transition", None),
          ("rise_power", "VDD"), ("fall_power", "VDD"), ("rise_power", "VDDL"), ("fall_power", "VDDL")]
NUM = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


# ----------------------------------------------------------------------------------------- independence

def test_indep_imports_nothing_from_kuls():
    mods = imported_modules(ROOT / "kuls" / "signoff" / "indep.py")
    assert not [m for m in mods if m.startswith("kuls") or m.startswith(".")], mods
    for t in indep.TEMPLATE_FILES:
        text = (ROOT / "tests" / "indep" / t).read_text()
        assert "$netlist" in text and "$process" in text, t


# ----------------------------------------------------------------------------------------- text edits

def _lib_text() -> str:
    return indep.default_lib(CELL).read_text()


def _table_span(text: str, kind: str, pg: str | None) -> tuple[int, int]:
    """(start, end) of the values ( ... ) content of the table `kind` (of the internal_power of pg)."""
    if pg:
        m = re.search(r"internal_power\s*\(\s*\)\s*\{[^{}]*related_pg_pin\s*:\s*" + pg + r"\s*;", text)
        start = m.end()
    else:
        start = text.index("timing ()")
    m = re.compile(re.escape(kind) + r"\s*\([^)]*\)\s*\{").search(text, start)
    v = re.compile(r"values\s*\((.*?)\)\s*;", re.S).search(text, m.end())
    return v.start(1), v.end(1)


def _rows(text: str, kind: str, pg: str | None) -> list[list[float]]:
    a, b = _table_span(text, kind, pg)
    return [[float(x) for x in r.split(",")] for r in re.findall(r"\"([^\"]*)\"", text[a:b])]


def set_rows(text: str, kind: str, pg: str | None, fn) -> str:
    """Copy with the table's rows replaced by fn(rows) (a new list of lists)."""
    a, b = _table_span(text, kind, pg)
    new = fn([list(r) for r in _rows(text, kind, pg)])
    body = ", \\\n".join('            "' + ", ".join(repr(float(x)) for x in r) + '"' for r in new)
    return text[:a] + " \\\n" + body + " \\\n          " + text[b:]


def set_attr(text: str, pattern: str, fn) -> str:
    """Copy with the number of group 1 of the first match of `pattern` replaced by fn(old)."""
    m = re.search(pattern, text)
    assert m, pattern
    return text[:m.start(1)] + repr(float(fn(float(m.group(1))))) + text[m.end(1):]


def leak_pattern(pg: str, when: str) -> str:
    return r'when : "' + re.escape(when) + r'";\s*value : (' + NUM + r');\s*related_pg_pin : ' + pg + r';'


def swap(text: str, a: str, b: str) -> str:
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


# ----------------------------------------------------------------------------------------- reader (no simulation)

@pytest.mark.parametrize("decl, base, si", [
    ("1ns", "s", 1e-9), ("10ps", "s", 1e-11), ("1ps", "s", 1e-12), ("100ps", "s", 1e-10), ("1V", "V", 1.0),
    ("1mV", "V", 1e-3), ("1uA", "A", 1e-6), ("1mA", "A", 1e-3), ("1nW", "W", 1e-9), ("1pW", "W", 1e-12),
    ("10nW", "W", 1e-8), ("1uW", "W", 1e-6)])
def test_unit_scale(decl, base, si):
    assert indep.unit_scale(decl, base, "u") == pytest.approx(si, rel=1e-12)


@pytest.mark.parametrize("decl, base", [("1MW", "W"), ("2ns", "s"), ("1nF", "W"), ("1 n", "s"), (None, "s"),
                                        ("1Ns", "s")])
def test_unit_scale_refuses(decl, base):
    with pytest.raises(indep.LibertyError):
        indep.unit_scale(decl, base, "u")


def test_committed_liberty_read_in_si():
    text = _lib_text()
    lib = indep.read_liberty(text, CELL)
    decl = {k: re.search(k + r'\s*:\s*"([^"]+)"', text).group(1) for k in ("time_unit", "leakage_power_unit",
                                                                          "voltage_unit", "current_unit")}
    cap = re.search(r"capacitive_load_unit\s*\(\s*(" + NUM + r")\s*,\s*(\w+)\s*\)", text)
    u = lib["units"]
    assert u["time"] == indep.unit_scale(decl["time_unit"], "s", "")
    assert u["leakage"] == indep.unit_scale(decl["leakage_power_unit"], "W", "")
    assert u["current"] == indep.unit_scale(decl["current_unit"], "A", "")
    assert u["cap"] == float(cap.group(1)) * {"ff": 1e-15, "pf": 1e-12}[cap.group(2).lower()]
    # internal power is energy in capacitive_load_unit x voltage_unit^2 (OpenSTA's reading)
    assert u["energy"] == pytest.approx(u["cap"] * u["voltage"] ** 2, rel=1e-12)
    for kind, pg in TABLES:
        t = next(t for t in lib["tables"] if t["kind"] == kind and t["pg"] == pg)
        scale = u["energy"] if pg else u["time"]
        assert t["v"] == [[x * scale for x in r] for r in _rows(text, kind, pg)], (kind, pg)
    leak = {(g["pg"], g["when"]): g["W"] for g in lib["leakage"]}
    for pg in ("VDD", "VDDL"):
        for w in ("A", "!A"):
            v = float(re.search(leak_pattern(pg, w), text).group(1))
            assert leak[(pg, w)] == pytest.approx(v * u["leakage"], rel=1e-12)


def test_declared_units_change_the_si_reading():
    text = _lib_text()
    ref = indep.read_liberty(text, CELL)
    pf = indep.read_liberty(text.replace("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, pf)"), CELL)
    assert pf["pins"]["A"]["rise_capacitance"] == pytest.approx(1000 * ref["pins"]["A"]["rise_capacitance"])
    assert pf["tables"][0]["load"] == pytest.approx([1000 * x for x in ref["tables"][0]["load"]])
    power = [t for t in pf["tables"] if t["pg"]][0]
    assert power["v"][0][0] == pytest.approx(1000 * [t for t in ref["tables"] if t["pg"]][0]["v"][0][0])
    mv = indep.read_liberty(text.replace('voltage_unit : "1V"', 'voltage_unit : "1mV"'), CELL)
    assert mv["voltage_map"]["VDD"] == pytest.approx(1e-3 * ref["voltage_map"]["VDD"])
    assert [t for t in mv["tables"] if t["pg"]][0]["v"][0][0] == pytest.approx(
        1e-6 * [t for t in ref["tables"] if t["pg"]][0]["v"][0][0])
    ps = indep.read_liberty(text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), CELL)
    assert ps["tables"][0]["slew"] == pytest.approx([1e-3 * x for x in ref["tables"][0]["slew"]])
    assert ps["pins"]["A"]["max_transition"] == pytest.approx(1e-3 * ref["pins"]["A"]["max_transition"])


@pytest.mark.parametrize("line", ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                                  "capacitive_load_unit"])
def test_an_undeclared_unit_fails_the_check(line):
    text = re.sub(r"^\s*" + line + r"\b[^\n]*\n", "", _lib_text(), count=1, flags=re.M)
    rep = indep.run(CELL, text, indep.default_netlist(CELL), 2, OUT, None)
    assert not rep["pass"] and rep["checks"][0]["name"] == "read the Liberty" and line in rep["checks"][0]["liberty"]


def test_template_variables_decide_the_axes():
    """A template that names the load first makes a tool read index_1 as loads: so does this reader."""
    text = _lib_text()
    ref = indep.read_liberty(text, CELL)
    sw = re.sub(r"variable_1 : (\w+);\s*variable_2 : (\w+);",
                lambda m: f"variable_1 : {m.group(2)};\n    variable_2 : {m.group(1)};", text)
    assert sw != text
    got = indep.read_liberty(sw, CELL)
    for t, r in zip(got["tables"], ref["tables"]):
        u = ref["units"]
        assert t["slew"] == pytest.approx([x / u["cap"] * u["time"] for x in r["load"]])
        assert t["load"] == pytest.approx([x / u["time"] * u["cap"] for x in r["slew"]])
        assert t["v"] == [list(c) for c in zip(*r["v"])]


def test_thresholds_read_with_liberty_defaults_and_validated():
    text = _lib_text()
    lib = indep.read_liberty(text, CELL)
    for e in ("rise", "fall"):
        for key in indep.THR_DEFAULTS:
            v = float(re.search(key + "_" + e + r"\s*:\s*(" + NUM + ")", text).group(1))
            assert lib["thr"][f"{key}_{e}"] == pytest.approx(v / 100)
    bare = re.sub(r"^\s*(input|output|slew)_\w+_pct_\w+\s*:[^\n]*\n", "", text, flags=re.M)
    bare = re.sub(r"^\s*slew_derate_from_library[^\n]*\n", "", bare, flags=re.M)
    got = indep.read_liberty(bare, CELL)["thr"]
    assert got["derate"] == 1.0 and all(got[f"{k}_{e}"] == v / 100 for k, v in indep.THR_DEFAULTS.items()
                                        for e in ("rise", "fall"))
    for bad in (swap(text, "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"),
                text.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0;"),
                text.replace("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 100;")):
        with pytest.raises(indep.LibertyError):
            indep.read_liberty(bad, CELL)


@pytest.mark.parametrize("n1, n2", [(3, 3), (7, 7), (2, 5), (1, 4), (4, 1)])
def test_compared_indices_visit_corners_inner_and_every_row_and_column(n1, n2):
    pts = indep.compared_indices(n1, n2)
    assert len(pts) == len(set(pts))
    assert {(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), (n1 // 2, n2 // 2)} <= set(pts)
    assert {p[0] for p in pts} == set(range(n1)) and {p[1] for p in pts} == set(range(n2))
    if (n1, n2) == (3, 3):
        assert len(pts) == 5


def test_deck_follows_the_declared_thresholds_and_derate():
    thr = dict(indep.read_liberty(_lib_text(), CELL)["thr"])
    thr.update({"slew_lower_threshold_pct_rise": 0.1, "slew_upper_threshold_pct_rise": 0.9, "derate": 0.5,
                "input_threshold_pct_rise": 0.3, "output_threshold_pct_fall": 0.6})
    deck, pairs = indep.arc_deck(indep.default_netlist(CELL), CELL, 20e-15, [6e-9], thr)
    pwl = [float(x) for x in re.search(r"PWL\(([^)]*)\)", deck).group(1).split()]
    times = pwl[0::2]
    # rise ramps: derate x 6 ns between 10 % and 90 % -> 3.75 ns full; fall ramps with the 20-80 % of the file
    assert times[2] - times[1] == pytest.approx(0.5 * 6e-9 / 0.8)
    assert times[4] - times[3] == pytest.approx(0.5 * 6e-9 / (thr["slew_upper_threshold_pct_fall"]
                                                             - thr["slew_lower_threshold_pct_fall"]))
    tag = pairs[0]["rise_tag"]
    d = re.search(rf"\.meas tran {tag}_d TRIG v\(nin\) VAL=(\S+) .* TARG v\(nout\) VAL=(\S+)", deck)
    assert float(d.group(1)) == pytest.approx(0.3 * indep.VDDL_V)
    t = re.search(rf"\.meas tran {tag}_t TRIG v\(nout\) VAL=(\S+) .* TARG v\(nout\) VAL=(\S+)", deck)
    assert (float(t.group(1)), float(t.group(2))) == pytest.approx((0.1 * indep.VDD_V, 0.9 * indep.VDD_V))
    f = re.search(rf"\.meas tran {pairs[0]['fall_tag']}_d .* TARG v\(nout\) VAL=(\S+)", deck)
    assert float(f.group(1)) == pytest.approx(0.6 * indep.VDD_V)
    # a measured transition is converted to the table's meaning: / derate
    m = {f"{tag}_tx": pairs[0]["rise_t0"] + 1e-9, f"{tag}_x": indep.VDD_V, f"{tag}_d": 1e-9, f"{tag}_t": 1e-10}
    assert indep._edge_figures(m, tag, pairs[0]["rise_t0"], True, 0.0, thr)["transition_s"] == pytest.approx(2e-10)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_judgement_just_past(rising):
    """An edge counts only if X crosses its threshold inside the half period and ends it within 10 % of its rail."""
    thr = indep.read_liberty(_lib_text(), CELL)["thr"]
    t0, h, lim = 1e-6, indep.HALF_PERIOD_S, indep.SWING * indep.VDD_V
    end_ok = indep.VDD_V - lim if rising else lim
    sign = 1 if rising else -1

    def fig(x, tx):
        return indep._edge_figures({"e_x": x, "e_tx": tx, "e_d": 1e-9, "e_t": 1e-10}, "e", t0, rising, 0.0, thr)

    assert fig(end_ok + sign * 1e-3, t0 + 1e-9)["complete"]
    assert not fig(end_ok - sign * 1e-3, t0 + 1e-9)["complete"]
    assert fig(end_ok + sign * 1e-3, t0 + h - 1e-12)["complete"]
    assert not fig(end_ok + sign * 1e-3, t0 + h + 1e-12)["complete"]
    assert not fig(None, t0 + 1e-9)["complete"] and not fig(end_ok + sign * 1e-3, None)["complete"]


@pytest.mark.parametrize("kind", sorted(indep.TOL))
def test_absolute_floor_just_past(kind):
    """The floor binds only below abs/rel (far below every figure of the cell): just inside passes, just past fails."""
    rel, ab = indep.TOL[kind]
    # where the floor is 0 (capacitance) the relative rule binds at every size: test it at a small figure
    lib_v = 0.5 * ab / rel if ab else 1e-18
    lim = max(ab, rel * lib_v)
    for sign in (1, -1):
        assert indep.within(lib_v, lib_v + sign * 0.99 * lim, rel, ab)
        assert not indep.within(lib_v, lib_v + sign * 1.01 * lim, rel, ab)


# ----------------------------------------------------------------------------------------- live

@pytest.fixture(scope="module")
def vmin() -> dict:
    return json.loads(indep.default_vmin(CELL).read_text())


def check(text: str, vmin: dict | None) -> dict:
    return indep.run(CELL, text, indep.default_netlist(CELL), 2, OUT, vmin)


def failed(rep: dict) -> list[str]:
    return [c["name"] for c in rep["checks"] if not c["pass"]]


@pytest.fixture(scope="module")
def base(vmin):
    text = _lib_text()
    rep = check(text, vmin)
    lib = indep.read_liberty(text, CELL)
    return text, lib, rep


def test_committed_liberty_passes_and_is_covered(base):
    text, lib, rep = base
    assert failed(rep) == []
    names = {c["name"] for c in rep["checks"]}
    for t in lib["tables"]:
        entry = f"{t['kind']}[{t['pg']}]" if t["pg"] else t["kind"]
        for i, j in indep.compared_indices(len(t["slew"]), len(t["load"])):
            assert f"{entry}@({t['slew'][i] * 1e9:g} ns, {t['load'][j] * 1e15:g} fF)" in names, (entry, i, j)
    assert len(lib["tables"]) == 8
    for n in ("A.rise_capacitance", "A.fall_capacitance", "A.capacitance (rule", "A.max_transition",
              "default_max_transition", "X.max_capacitance", "A.input_voltage_range low end",
              "A.input_voltage_range high end", "X.output_voltage_range", "sense:"):
        assert any(x.startswith(n) for x in names), n
    for g in lib["leakage"]:
        assert f"leakage_power[{g['pg']}, when {g['when']}]" in names
    lo, hi = lib["pins"]["A"]["input_voltage_range"]
    assert {f"converts at VDDL {lo:g} V", f"converts at VDDL {hi:g} V"} <= {x.split(" (")[0] for x in names}
    assert rep["units"]["leakage_power_unit"] and rep["thresholds"]["derate"] > 0


def test_tolerances_lie_between_agreement_and_a_five_percent_row(base):
    """Measured agreement per entry type is inside its tolerance, and the tolerance is tight enough that a row
    clamped by 5 % falls outside it even on the worst-agreeing point: rel < (5 % - worst) / 1.05."""
    _, _, rep = base
    s = rep["summary"]
    assert len([e for e in s if "@" not in e]) >= 13
    for entry, e in s.items():
        assert e["worst_agreement_pct"] < e["tolerance_pct"], entry
        if not entry.startswith("leakage"):
            assert e["tolerance_pct"] < (5.0 - e["worst_agreement_pct"]) / 1.05, entry
        assert "x2" not in e["never_told_apart"] and "x0.5" not in e["never_told_apart"], entry
        assert "row +5 %" not in e["never_told_apart"] and "row -5 %" not in e["never_told_apart"], entry


def test_close_pairs_are_reported_not_hidden(base):
    """Where the right value and a wrong one are closer than the tolerance, the report names it (computed here
    from the Liberty's own figures, not from a list of today's numbers)."""
    _, lib, rep = base
    s = rep["summary"]
    a = lib["pins"]["A"]
    rel = indep.TOL["capacitance"][0]
    close = abs(a["rise_capacitance"] - a["fall_capacitance"]) < rel * min(a["rise_capacitance"],
                                                                           a["fall_capacitance"])
    assert ("edge swapped" in s["A.rise_capacitance"]["never_told_apart"]) is close
    assert ("min of rise/fall (min for max)" in s["A.capacitance"]["never_told_apart"]) is close
    for t in lib["tables"]:
        entry = f"{t['kind']}[{t['pg']}]" if t["pg"] else t["kind"]
        flat = [v for r in t["v"] for v in r]
        rel = indep.TOL["energy" if t["pg"] else "delay"][0]
        spread = (max(flat) - min(flat)) / min(abs(x) for x in flat)
        if spread < rel * 0.9:
            assert "table min (min for max)" in s[entry]["never_told_apart"], entry
        if spread > 3 * rel:
            assert "table min (min for max)" not in s[entry]["never_told_apart"], entry


def _just_past(text: str, lib: dict, rep: dict, kind: str, factor: float) -> tuple[str, str]:
    """A copy of the text with one figure of `kind` set to S / factor (S = its simulated value), and the name of
    the comparison it feeds."""
    c = next(c for c in rep["checks"] if c["kind"] == kind and c.get("diff_pct") is not None)
    scale = indep.DISPLAY[kind][0]
    sim_si = c["simulated"] * scale
    if kind in ("delay", "transition", "energy"):
        entry, tag = c["name"].split("@")
        k, pg = (entry.split("[")[0], entry.split("[")[1].rstrip("]")) if "[" in entry else (entry, None)
        t = next(t for t in lib["tables"] if t["kind"] == k and t["pg"] == pg)
        s_ns, c_ff = [float(x.split()[0]) for x in tag.strip("()").split(",")]
        i = min(range(len(t["slew"])), key=lambda n: abs(t["slew"][n] * 1e9 - s_ns))
        j = min(range(len(t["load"])), key=lambda n: abs(t["load"][n] * 1e15 - c_ff))
        unit = lib["units"]["energy" if pg else "time"]

        def fn(rows):
            rows[i][j] = sim_si / factor / unit
            return rows
        return set_rows(text, k, pg, fn), c["name"]
    if kind == "capacitance":
        attr = c["name"].split()[0].split(".")[1]
        return set_attr(text, r"\b" + attr + r" : (" + NUM + ");", lambda v: sim_si / factor / lib["units"]["cap"]), \
            c["name"]
    if kind == "leakage":
        pg, when = re.match(r"leakage_power\[(\w+), when (\S+)\]", c["name"]).groups()
        return set_attr(text, leak_pattern(pg, when), lambda v: sim_si / factor / lib["units"]["leakage"]), c["name"]
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["delay", "transition", "energy", "capacitance", "leakage"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_just_past_each_tolerance(base, vmin, kind, side, past):
    """Liberty figure L = S / (1 + side x rel x (1.01 or 0.99)): |S - L| = rel x L x 1.01 fails, x 0.99 passes."""
    text, lib, rep = base
    rel = indep.TOL[kind][0]
    bad, name = _just_past(text, lib, rep, kind, 1 + side * rel * (1.01 if past else 0.99))
    got = failed(check(bad, vmin))
    assert got == ([name] if past else []), got


@pytest.mark.parametrize("which", ["X.max_capacitance", "A.max_transition", "default_max_transition"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_just_past_each_limit(base, vmin, which, side, past):
    """A limit equals its rule's index within LIMIT_REL: 1.01 x that off fails, 0.99 x passes. Judged against the
    committed runs (a limit 1e-5 off moves the range bench's load or ramp by 1e-5: no conversion verdict moves)."""
    text, lib, _ = base
    pat = {"X.max_capacitance": r"max_capacitance : (" + NUM + ");",
           "A.max_transition": r"\n      max_transition : (" + NUM + ");",
           "default_max_transition": r"default_max_transition : (" + NUM + ");"}[which]
    bad = set_attr(text, pat, lambda v: v * (1 + side * indep.LIMIT_REL * (1.01 if past else 0.99)))
    got = [c["name"] for c in indep.compare(indep.read_liberty(bad, CELL), _sim(lib), vmin) if not c["pass"]]
    assert [n.split(" (")[0] for n in got] == ([which] if past else []), got


_SIM: dict = {}


def _sim(lib: dict) -> dict:
    """The committed Liberty's simulation (reused runs)."""
    if "s" not in _SIM:
        _SIM["s"] = indep.simulate(lib, indep.default_netlist(CELL), CELL, OUT, 2)
    return _SIM["s"]


@pytest.mark.parametrize("end", [0, 1])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_just_past_voltage_range(base, vmin, end, side, past):
    """Each end of input_voltage_range within 1 mV of the measured one; 1.01 mV off fails, 0.99 mV passes.
    (The ends also move this bench's conversion runs; those are judged in their own test.)"""
    text, lib, _ = base
    lo, hi, _ = indep.vmin_range(vmin)
    want = (lo, hi)[end]
    new = want + side * indep.VRANGE_ABS_V * (1.01 if past else 0.99)
    rng = [lo, hi]
    rng[end] = new
    bad = re.sub(r"input_voltage_range \([^)]*\)", f"input_voltage_range ({rng[0]!r}, {rng[1]!r})", text)
    checks = indep.compare(indep.read_liberty(bad, CELL), _sim(lib), vmin)
    c = next(c for c in checks if c["name"].startswith(f"A.input_voltage_range {('low', 'high')[end]} end"))
    assert c["pass"] is (not past), c


@pytest.mark.parametrize("what, pattern", [
    ("voltage_map VDDL (V)", r"voltage_map \(VDDL, (" + NUM + r")\)"),
    ("voltage_map VDD (V)", r"voltage_map \(VDD, (" + NUM + r")\)"),
    ("nom_voltage (V)", r"nom_voltage : (" + NUM + ");")])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_just_past_conditions(base, vmin, what, pattern, side, past):
    text, lib, _ = base
    bad = set_attr(text, pattern, lambda v: v * (1 + side * indep.COND_REL * (1.01 if past else 0.99)))
    assert failed(check(bad, vmin)) == ([what] if past else [])


# ----------------------------------------------------------------------------------------- damaged copies

def _scale_table(kind, pg, f):
    return lambda t: set_rows(t, kind, pg, lambda rows: [[f * x for x in r] for r in rows])


def _row(kind, pg, i, f):
    def fn(rows):
        rows[i] = [f * x for x in rows[i]]
        return rows
    return lambda t: set_rows(t, kind, pg, fn)


def _transpose(kind, pg):
    return lambda t: set_rows(t, kind, pg, lambda rows: [list(c) for c in zip(*rows)])


def _swap_pg_of_internal_power(t):
    return re.sub(r"(internal_power \(\) \{\s*related_pin : \"A\";\s*related_pg_pin : )(VDDL?)",
                  lambda m: m.group(1) + ("VDD" if m.group(2) == "VDDL" else "VDDL"), t)


def _swap_pg_of_leakage(t):
    return re.sub(r"(value : " + NUM + r";\s*related_pg_pin : )(VDDL?)",
                  lambda m: m.group(1) + ("VDD" if m.group(2) == "VDDL" else "VDDL"), t)


def _drop_group(head_re):
    def fn(t):
        m = re.search(head_re, t)
        depth, i = 0, t.index("{", m.start())
        while True:
            depth += {"{": 1, "}": -1}.get(t[i], 0)
            i += 1
            if depth == 0:
                return t[:m.start()] + t[i:]
    return fn


DAMAGES = {
    # units declared wrong, numbers unchanged (capacitance in pF and time in ps move the simulated points: the
    # generator test and test_time_unit_ps_is_simulated_and_caught run those for real)
    "leakage_power_unit 1pW": (lambda t: t.replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1pW"'),
                               "leakage_power["),
    "leakage_power_unit 1uW": (lambda t: t.replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1uW"'),
                               "leakage_power["),
    "voltage_unit 1mV": (lambda t: t.replace('voltage_unit : "1V"', 'voltage_unit : "1mV"'), "voltage_map VDD"),
    # pin capacitances and leakage x2 / x0.5, swapped
    "rise_capacitance x2": (lambda t: set_attr(t, r"rise_capacitance : (" + NUM + ");", lambda v: 2 * v),
                            "A.rise_capacitance"),
    "fall_capacitance x0.5": (lambda t: set_attr(t, r"fall_capacitance : (" + NUM + ");", lambda v: 0.5 * v),
                              "A.fall_capacitance"),
    "capacitance x2": (lambda t: set_attr(t, r"\bcapacitance : (" + NUM + ");", lambda v: 2 * v), "A.capacitance"),
    "capacitance x0.5": (lambda t: set_attr(t, r"\bcapacitance : (" + NUM + ");", lambda v: 0.5 * v),
                         "A.capacitance"),
    "leakage when swapped": (lambda t: swap(t, 'when : "A";', 'when : "!A";'), "leakage_power["),
    "leakage pg pin swapped": (_swap_pg_of_leakage, "leakage_power["),
    "leakage state missing": (_drop_group(r'leakage_power \(\) \{\s*when : "A";'), "leakage_power states"),
    # sense
    "timing_sense negative_unate": (lambda t: t.replace("positive_unate", "negative_unate"), "sense"),
    "function !A": (lambda t: t.replace('function : "A";', 'function : "!A";'), "sense"),
    # edges and supplies swapped
    "cell_rise <-> cell_fall": (lambda t: swap(t, "cell_rise (", "cell_fall ("), "cell_"),
    "rise_transition <-> fall_transition": (lambda t: swap(t, "rise_transition (", "fall_transition ("),
                                            "_transition@"),
    "rise_power <-> fall_power": (lambda t: swap(t, "rise_power (", "fall_power ("), "_power["),
    "internal_power VDD <-> VDDL": (_swap_pg_of_internal_power, "_power["),
    "internal_power VDDL missing": (_drop_group(r"internal_power \(\) \{\s*related_pin : \"A\";\s*"
                                                r"related_pg_pin : VDDL;"), "tables of A -> X present"),
    # limits: min for max
    "max_capacitance = smallest load": (lambda t: set_attr(t, r"max_capacitance : (" + NUM + ");",
                                                           lambda v: indep.read_liberty(t, CELL)["tables"][0]["load"][0]
                                                           / 1e-15), "X.max_capacitance"),
    "max_transition = smallest slew": (lambda t: set_attr(t, r"\n      max_transition : (" + NUM + ");",
                                                          lambda v: indep.read_liberty(t, CELL)["tables"][0]["slew"][0]
                                                          / 1e-9), "A.max_transition"),
    # the range written before the writer stated the measured one
    "input_voltage_range (VDDL, VDDL)": (lambda t: re.sub(r"input_voltage_range \([^)]*\)",
                                                          "input_voltage_range (0.4, 0.4)", t),
                                         "A.input_voltage_range low end"),
    "output_voltage_range (VDDL, VDD)": (lambda t: t.replace("output_voltage_range (1.2, 1.2)",
                                                             "output_voltage_range (0.4, 1.2)"),
                                         "X.output_voltage_range"),
}
for _k, _pg in TABLES:
    _e = f"{_k}[{_pg}]" if _pg else _k
    DAMAGES[f"{_e} x2"] = (_scale_table(_k, _pg, 2.0), _e + "@")
    DAMAGES[f"{_e} x0.5"] = (_scale_table(_k, _pg, 0.5), _e + "@")
    DAMAGES[f"{_e} transposed"] = (_transpose(_k, _pg), _e + "@")
    for _i in range(3):
        DAMAGES[f"{_e} row {_i} +5 %"] = (_row(_k, _pg, _i, 1.05), _e + "@")
        DAMAGES[f"{_e} row {_i} -5 %"] = (_row(_k, _pg, _i, 0.95), _e + "@")


@pytest.mark.parametrize("name", list(DAMAGES))
def test_damaged_liberty_fails(base, vmin, name):
    text, lib, rep = base
    fn, expect = DAMAGES[name]
    bad = fn(text)
    assert bad != text, f"damage {name} changed nothing"
    got = failed(check(bad, vmin))
    if name.endswith("transposed") and not got:
        # a table symmetric within the tolerance: the report must say it cannot tell the transposed one apart
        assert "transposed" in rep["summary"][expect.rstrip("@")]["never_told_apart"], name
        return
    assert got, f"damage {name} passed the independent check"
    assert any(expect in n for n in got), (name, got)


@pytest.mark.parametrize("kind, pg", TABLES)
@pytest.mark.parametrize("corner", ["max", "min"])
def test_min_for_max_in_each_table(base, vmin, kind, pg, corner):
    """The table's smallest value written at its largest corner (and the reverse) fails wherever the table's own
    spread exceeds the tolerance; where it does not, the report says it cannot tell them apart."""
    text, lib, rep = base
    entry = f"{kind}[{pg}]" if pg else kind
    rows = _rows(text, kind, pg)
    flat = [v for r in rows for v in r]
    hi_at = max(((i, j) for i in range(len(rows)) for j in range(len(rows[0]))), key=lambda p: rows[p[0]][p[1]])
    lo_at = min(((i, j) for i in range(len(rows)) for j in range(len(rows[0]))), key=lambda p: rows[p[0]][p[1]])
    at, put = (hi_at, min(flat)) if corner == "max" else (lo_at, max(flat))

    def fn(r):
        r[at[0]][at[1]] = put
        return r
    bad = set_rows(text, kind, pg, fn)
    got = [n for n in failed(check(bad, vmin)) if n.startswith(entry + "@")]
    label = "table min (min for max)" if corner == "max" else "table max (max for min)"
    rel = indep.TOL["energy" if pg else ("delay" if kind.startswith("cell") else "transition")][0]
    if abs(put - rows[at[0]][at[1]]) > 2 * rel * abs(rows[at[0]][at[1]]):
        assert got, (entry, corner)
    elif not got:
        assert label in rep["summary"][entry]["never_told_apart"] + rep["summary"][entry][
            "told_apart_at_some_points_only"], (entry, corner)


def test_current_unit_is_read_but_holds_no_figure(base, vmin):
    """No figure of this Liberty is a current: a wrong current_unit changes nothing a tool reads (reported as
    parsed); an unreadable one fails the reading."""
    text, lib, rep = base
    assert rep["units"]["current_unit"]
    assert not re.search(r"\b(output_current|receiver_capacitance|ccs)", text)
    bad = check(text.replace('current_unit : "1uA"', 'current_unit : "1uF"'), vmin)
    assert not bad["pass"] and "current_unit" in bad["checks"][0]["liberty"]


# ----------------------------------------------------------------------------------------- real runs of changed points

def test_declared_slew_thresholds_are_simulated_and_caught(base, vmin):
    """A Liberty declaring 10-90 % transitions over 20-80 % tables: this bench measures 10-90 % (and builds its
    input ramps from them) as a tool would read them, so every transition comparison at a real edge fails."""
    text, lib, _ = base
    bad = text
    for e in ("rise", "fall"):
        bad = bad.replace(f"slew_lower_threshold_pct_{e} : 20;", f"slew_lower_threshold_pct_{e} : 10;")
        bad = bad.replace(f"slew_upper_threshold_pct_{e} : 80;", f"slew_upper_threshold_pct_{e} : 90;")
    assert bad != text
    rep = check(bad, vmin)
    assert rep["thresholds"]["slew_lower_threshold_pct_rise"] == pytest.approx(0.1)
    got = failed(rep)
    trans = [c["name"] for c in rep["checks"] if "_transition@" in c["name"]]
    assert trans and set(trans) <= set(got), got


def test_time_unit_ps_is_simulated_and_caught(base, vmin):
    """time_unit 1ps with the numbers unchanged: a tool reads 0.5..6 ps input transitions and 5.5 ps delays;
    this bench simulates those transitions and finds nanosecond delays."""
    text, _, _ = base
    rep = check(text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), vmin)
    got = failed(rep)
    assert any(n.startswith("cell_rise@") for n in got) and any(n.startswith("cell_fall@") for n in got), got


def test_time_unit_us_fails_without_simulating(base, vmin):
    """time_unit 1us: input ramps of microseconds do not fit this bench's half period; the points stay unsimulated
    and the check fails on them (it does not stop)."""
    text, _, _ = base
    rep = check(text.replace('time_unit : "1ns"', 'time_unit : "1us"'), vmin)
    got = failed(rep)
    assert "every ngspice run finished" in got and any(n.startswith("cell_rise@") for n in got), got
    assert any("not simulated" in (c.get("note") or "") for c in rep["checks"] if not c["pass"])


def test_range_end_the_cell_does_not_convert_at_fails(base, vmin):
    """The bench's own conversion judgement at a range end well below the measured one (0.15 V)."""
    text, _, _ = base
    lo, hi, _ = indep.vmin_range(vmin)
    assert lo > 0.15 + indep.VRANGE_ABS_V
    rep = check(re.sub(r"input_voltage_range \([^)]*\)", f"input_voltage_range (0.15, {hi!r})", text), vmin)
    got = failed(rep)
    assert "converts at VDDL 0.15 V (this bench, max_transition, max_capacitance)" in got, got
    assert f"converts at VDDL {hi:g} V (this bench, max_transition, max_capacitance)" not in got


# ----------------------------------------------------------------------------------------- damaged generators

def _py(args: list[str], cwd: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(cwd), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, *args], cwd=cwd, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=1800)


def _tree(tmp: Path, patch: str | None) -> Path:
    """A copy of kuls/ (with the damage applied by git apply, as a contributor's change would be)."""
    tree = tmp / "tree"
    shutil.copytree(ROOT / "kuls", tree / "kuls", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        p = subprocess.run(["git", "apply", "-p1", str(CASES / patch)], cwd=tree, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        assert p.returncode == 0, f"{patch} no longer applies to the generator: refresh it\n{p.stdout}"
    return tree


def _characterise(tree: Path, out: Path) -> Path:
    """`make char` on the copy: the characteriser's own entry point, then its Liberty."""
    p = _py(["-m", "kuls.char.liberty_char", "--cell", CELL, "--netlist", str(indep.default_netlist(CELL)),
             "--lef", str(ROOT / "cells" / CELL / f"{CELL}.lef"), "--vmin", str(indep.default_vmin(CELL)),
             "--out", str(out), "--jobs", "2"], tree)
    assert p.returncode == 0, p.stdout
    return out / "char.json"


def _views(tree: Path, char_json: Path, out: Path) -> Path:
    """`make views` (the Liberty part) on the copy."""
    p = _py(["-m", "kuls.views.liberty", "--json", str(char_json), "--out-dir", str(out)], tree)
    assert p.returncode == 0, p.stdout
    libs = list(out.glob("*.lib"))
    assert len(libs) == 1
    return libs[0]


def _indep(lib: Path, report: Path) -> tuple[int, dict]:
    """`make indep` on that Liberty (the real check, from the real tree)."""
    p = _py(["-m", "kuls.signoff.indep", "--cell", CELL, "--lib", str(lib), "--out", str(OUT), "--report",
             str(report), "--jobs", "2"], ROOT)
    return p.returncode, json.loads(report.read_text())


@pytest.fixture(scope="module")
def good_char(tmp_path_factory) -> Path:
    tmp = tmp_path_factory.mktemp("indep_good")
    return _characterise(_tree(tmp, None), tmp / "char")


def test_undamaged_generator_passes(good_char, tmp_path):
    lib = _views(_tree(tmp_path, None), good_char, tmp_path / "views")
    rc, rep = _indep(lib, tmp_path / "rep.json")
    assert rc == 0 and failed(rep) == []


@pytest.mark.parametrize("patch, expect", [("writer_leakage_pw.patch", "leakage_power["),
                                           ("writer_cap_pf.patch", "A.rise_capacitance")])
def test_damaged_writer_is_caught(good_char, tmp_path, patch, expect):
    lib = _views(_tree(tmp_path, patch), good_char, tmp_path / "views")
    rc, rep = _indep(lib, tmp_path / "rep.json")
    got = failed(rep)
    assert rc == 1 and any(n.startswith(expect) for n in got), got


def test_damaged_characteriser_is_caught(tmp_path):
    """The ramp clamp makes the fastest row slow: the check fails there and nowhere on the slower rows."""
    tree = _tree(tmp_path, "char_ramp_clamp.patch")
    lib = _views(tree, _characterise(tree, tmp_path / "char"), tmp_path / "views")
    rc, rep = _indep(lib, tmp_path / "rep.json")
    got = failed(rep)
    fastest = f"@({min(indep.read_liberty(lib.read_text(), CELL)['tables'][0]['slew']) * 1e9:g} ns,"
    assert rc == 1 and any(n.startswith("cell_rise" + fastest) for n in got), got
    assert not [n for n in got if n.startswith("cell_") and fastest not in n], got
