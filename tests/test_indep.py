"""Independent re-simulation check (kuls/signoff/indep.py, decks in tests/indep/): its comparator on synthetic
values, the live comparison of the committed Liberty with the independent bench, and damaged Liberty copies
(factor 2, swapped edge, swapped sense, swapped supply/state, min-for-max, transposed table) that must fail.

The simulation runs once per netlist/template version (about 4 min with 2 jobs on the extracted netlist) and is
cached in build/indep/<cell>/indep.json under the hash of the netlist, the deck templates and the table points."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
from helpers import imported_modules

from kuls.signoff import indep

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"


# ----------------------------------------------------------------------------------------- independence

def test_indep_imports_neither_char_nor_views():
    mods = imported_modules(ROOT / "kuls" / "signoff" / "indep.py")
    assert not [m for m in mods if m.startswith("kuls") or m.startswith(".")], mods
    for t in ("arc.sp", "leak.sp"):
        text = (ROOT / "tests" / "indep" / t).read_text()
        assert ".meas" in text and "$netlist" in text


# ----------------------------------------------------------------------------------------- comparator (synthetic)

@pytest.mark.parametrize("lib_v, sim_v, ok", [
    (10.0, 10.0 * 1.0499, True), (10.0, 10.0 * 0.9501, True),     # inside 5 %
    (10.0, 10.0 * 1.0501, False), (10.0, 10.0 * 0.9499, False),    # just outside 5 %, each way
    (0.020, 0.020 + 0.00199, True), (0.020, 0.020 - 0.00199, True),  # 20 ps: the 2 ps floor binds
    (0.020, 0.020 + 0.00201, False), (0.020, 0.020 - 0.00201, False),
])
def test_comparator_delay_rule(lib_v, sim_v, ok):
    rel, ab = indep.TOL["delay"]
    assert (rel, ab) == (0.05, 0.002)
    assert indep.within(lib_v, sim_v, rel, ab) is ok


# ----------------------------------------------------------------------------------------- live

@pytest.fixture(scope="module")
def live():
    lib_path = indep.default_lib(CELL)
    netlist = indep.default_netlist(CELL)
    text = lib_path.read_text()
    lib = indep.read_liberty(text, CELL)
    sim = indep.simulate(netlist, CELL, indep.table_points(lib), ROOT / "build" / "indep" / CELL, jobs=2)
    return text, lib, sim


def _fails(text: str, sim: dict) -> list[str]:
    return [c["name"] for c in indep.compare(indep.read_liberty(text, CELL), sim) if not c["pass"]]


def _table_span(text: str, kind: str, nth_timing_or_power: str | None = None) -> tuple[int, int]:
    """(start, end) of the values string of the first `kind` table (after `nth_timing_or_power` if given)."""
    start = text.find(nth_timing_or_power) if nth_timing_or_power else 0
    m = re.compile(re.escape(kind) + r"\s*\([^)]*\)\s*\{.*?values\s*\((.*?)\);", re.S).search(text, start)
    return m.start(1), m.end(1)


def _set_entry(text: str, kind: str, row: int, col: int, fn, after: str | None = None) -> str:
    a, b = _table_span(text, kind, after)
    vals = text[a:b]
    rows = re.findall(r"\"([^\"]*)\"", vals)
    nums = [float(x) for x in rows[row].split(",")]
    nums[col] = fn(nums[col], [float(x) for r in rows for x in r.split(",")])
    new = vals.replace(f'"{rows[row]}"', '"' + ", ".join(repr(v) for v in nums) + '"', 1)
    return text[:a] + new + text[b:]


def _swap(text: str, a: str, b: str) -> str:
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


def test_live_committed_liberty_passes(live):
    text, lib, sim = live
    checks = indep.compare(lib, sim)
    assert [c["name"] for c in checks if not c["pass"]] == []
    kinds = {c["kind"] for c in checks}
    assert kinds == {"delay", "transition", "energy", "capacitance", "leakage", "sense", "conditions"}
    names = " ".join(c["name"] for c in checks)
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "internal_power[VDD].rise_power",
              "internal_power[VDD].fall_power", "internal_power[VDDL].rise_power", "internal_power[VDDL].fall_power",
              "rise_capacitance", "fall_capacitance", "leakage_power[VDD, when A]", "leakage_power[VDD, when !A]",
              "leakage_power[VDDL, when A]", "leakage_power[VDDL, when !A]"):
        assert k in names, k
    assert len(sim["points"]) == 2


@pytest.mark.parametrize("denom, ok", [(0.9499, False), (1.0501, False), (0.9501, True), (1.0499, True)])
def test_live_cell_rise_just_outside_tolerance_fails(live, denom, ok):
    """The Liberty's cell_rise at P1 set so that the real simulated value lies just outside / inside 5 % of it."""
    text, lib, sim = live
    m = sim["points"][0]["figures"]["cell_rise"]
    assert m > 0.04                       # so 5 % (not the 2 ps floor) is the rule here
    bad = _set_entry(text, "cell_rise", -1, -1, lambda v, flat: m / denom)
    fails = _fails(bad, sim)
    if ok:
        assert fails == []
    else:
        assert fails == ["cell_rise@(6 ns, 100 fF)"], fails


DAMAGES = {
    # factor 2 / 0.5 on every entry type (at the point P1 = last row, last column, or the pin/leakage figure)
    "cell_rise x2": lambda t: _set_entry(t, "cell_rise", -1, -1, lambda v, f: 2 * v),
    "cell_fall x0.5": lambda t: _set_entry(t, "cell_fall", -1, -1, lambda v, f: 0.5 * v),
    "rise_transition x2": lambda t: _set_entry(t, "rise_transition", -1, 0, lambda v, f: 2 * v),
    "fall_transition x0.5": lambda t: _set_entry(t, "fall_transition", -1, -1, lambda v, f: 0.5 * v),
    "VDD rise_power x2": lambda t: _set_entry(t, "rise_power", -1, -1, lambda v, f: 2 * v,
                                              after="related_pg_pin : VDD;"),
    "VDDL fall_power x0.5": lambda t: _set_entry(t, "fall_power", -1, -1, lambda v, f: 0.5 * v,
                                                 after="related_pg_pin : VDDL;\n        rise_power"),
    "rise_capacitance x2": lambda t: re.sub(r"rise_capacitance : ([0-9.]+)",
                                            lambda m: f"rise_capacitance : {2 * float(m.group(1))}", t),
    "fall_capacitance x0.5": lambda t: re.sub(r"fall_capacitance : ([0-9.]+)",
                                              lambda m: f"fall_capacitance : {0.5 * float(m.group(1))}", t),
    "leakage VDD A x2": lambda t: re.sub(r'(when : "A";\s*value : )([0-9.eE+-]+)',
                                         lambda m: m.group(1) + repr(2 * float(m.group(2))), t, count=1),
    "leakage VDDL !A x0.5": lambda t: re.sub(r'(when : "!A";\s*value : )([0-9.eE+-]+)(;\s*related_pg_pin : VDDL)',
                                             lambda m: m.group(1) + repr(0.5 * float(m.group(2))) + m.group(3), t),
    # swapped edges / sense / supplies / states
    "cell_rise <-> cell_fall": lambda t: _swap(t, "cell_rise (", "cell_fall ("),
    "rise_transition <-> fall_transition": lambda t: _swap(t, "rise_transition (", "fall_transition ("),
    "rise_power <-> fall_power": lambda t: _swap(t, "rise_power (", "fall_power ("),
    "internal_power VDD <-> VDDL": lambda t: re.sub(
        r"(internal_power \(\) \{\s*related_pin : \"A\";\s*related_pg_pin : )(VDDL?)",
        lambda m: m.group(1) + ("VDD" if m.group(2) == "VDDL" else "VDDL"), t),
    "leakage when A <-> !A": lambda t: _swap(t, 'when : "A";', 'when : "!A";'),
    "leakage VDD <-> VDDL": lambda t: re.sub(r"(value : [0-9.eE+-]+;\s*related_pg_pin : )(VDDL?)",
                                             lambda m: m.group(1) + ("VDD" if m.group(2) == "VDDL" else "VDDL"), t),
    "timing_sense negative_unate": lambda t: t.replace("positive_unate", "negative_unate"),
    "function !A": lambda t: t.replace('function : "A";', 'function : "!A";'),
    # min-for-max and transposed indices
    "cell_rise table min at P1": lambda t: _set_entry(t, "cell_rise", -1, -1, lambda v, f: min(f)),
    "cell_fall table min at P1": lambda t: _set_entry(t, "cell_fall", -1, -1, lambda v, f: min(f)),
    "rise_transition table min at P1": lambda t: _set_entry(t, "rise_transition", -1, -1, lambda v, f: min(f)),
    "cell_rise transposed": lambda t: _transpose(t, "cell_rise"),
    "rise_transition transposed": lambda t: _transpose(t, "rise_transition"),
}


def _transpose(text: str, kind: str) -> str:
    a, b = _table_span(text, kind)
    rows = [[x.strip() for x in r.split(",")] for r in re.findall(r"\"([^\"]*)\"", text[a:b])]
    cols = [list(c) for c in zip(*rows)]
    vals = text[a:b]
    for old, new in zip(rows, cols):
        vals = vals.replace('"' + ", ".join(old) + '"', '"' + ", ".join(new) + '"', 1)
    return text[:a] + vals + text[b:]


@pytest.mark.parametrize("name", list(DAMAGES))
def test_live_damaged_liberty_fails(live, name):
    text, lib, sim = live
    bad = DAMAGES[name](text)
    assert bad != text, f"damage {name} changed nothing"
    assert _fails(bad, sim), f"damage {name} passed the independent check"


def test_tolerances_discriminate(live):
    """Each comparison's tolerance rejects x2 and x0.5; for each entry type, the other edge's / state's /
    supply's entry is rejected at one compared table point at least (two points can lie close: rise and fall
    transition at 2 fF differ by ~2 % only, at 100 fF by ~40 %). The one exception is rise vs fall input
    capacitance, which are equal within 1 % (a swap is harmless there)."""
    text, lib, sim = live
    caught, swaps, table_min = {}, {}, {}
    for c in indep.compare(lib, sim):
        if c["kind"] in ("sense", "conditions"):
            continue
        assert "x2" in c["catches"] and "x0.5" in c["catches"], c
        entry = c["name"].split("@")[0].split(" (run")[0]
        caught.setdefault(entry, set()).update(c["catches"])
        swaps.setdefault(entry, set()).update(w for w in c["catches"] + c["does_not_catch"] if "swapped" in w)
        if c["kind"] == "capacitance":
            assert abs(lib["cap"]["rise"] - lib["cap"]["fall"]) < 0.01 * lib["cap"]["rise"]
            swaps[entry] = set()
        if c["kind"] == "delay":
            # min-for-max: the delay entry at each point is far from the table's other extreme
            assert "table min" in c["catches"], c
    assert len(caught) >= 9, sorted(caught)
    for entry, sw in swaps.items():
        assert sw <= caught[entry], (entry, sw - caught[entry])
        if not entry.startswith("A."):
            assert sw, entry
