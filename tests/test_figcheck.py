"""Every printed figure traced to its result file or view (kuls/signoff/figcheck.py, `make figcheck`).

- its comparator: a figure off by one unit of its last printed digit fails, exactly half a unit passes, a
  millionth of a unit past the half fails, on each side, for every way the writers print numbers;
- the repository's reports, datasheets and pending list pass (they need `make bench pinaccess` first);
- on a copy of the repository: a printed figure edited by one unit fails, a source moved to exactly half a unit
  from the printed figure passes and a millionth past fails, a number nothing claims fails, a dropped row fails;
- faults injected into the writers of the copy (kuls/flow/report.py, kuls/views/datasheet.py,
  kuls/flow/targets.py, kuls/flow/catalogue.py, kuls/char/sizing.py), the views rebuilt there with the project's
  own commands (`make report`, `make pending`, `make sizing-report`, the datasheet line of `make views`): each
  must fail figcheck and `make figcheck`, and the pending list's generator dropping every row must fail
  `make release`, whose own gate it passes.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml
from helpers import imported_modules

from kuls.signoff import figcheck as fc

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"
REPORT = f"reports/{CELL}.md"
DATASHEET = f"cells/{CELL}/datasheet.md"
PENDING = "docs/pending.yaml"
SIZING = f"reports/sizing_{CELL}.md"
LIB = f"cells/{CELL}/{CELL}_typ_1p20V_0p40V_27C.lib"
# make in a copy must never rebuild the tool environments it links to
NO_SETUP = ["-o", "build/setup/venv.ok", "-o", "build/setup/venv-hdl21.ok", "-o", "build/setup/venv-kpex.ok"]
# `make report` in a copy: the report's writer taken as changed (-W), so the report is always rewritten, from the
# LEF and results the copy holds taken as they are (-o: the copy has no GDS or extracted netlist to remake them from)
REPORT_INPUTS = [f"cells/{CELL}/{CELL}.lef", f"build/results/pinaccess_{CELL}.json",
                 *(f"{d}/bench_{CELL}_{k}.json" for d in ("build/results", "reports/results")
                   for k in ("mos_tt", "mos_ss"))]
MAKE_REPORT = ["report", f"CELLS={CELL}", "-W", "kuls/flow/report.py",
               *(a for f in REPORT_INPUTS for a in ("-o", f))]


# ----------------------------------------------------------------------------------------- independence

def test_imports_nothing_from_kuls():
    mods = imported_modules(ROOT / "kuls" / "signoff" / "figcheck.py")
    assert not [m for m in mods if m.startswith("kuls") or m.startswith(".")], mods


def test_figcheck_is_a_ci_step_after_the_results_it_reads():
    from kuls.flow import ci
    names = [t for t, _ in ci.STEPS]
    assert names.index("figcheck") > max(names.index("bench-check"), names.index("pinaccess"),
                                         names.index("compare-check"))
    release = re.search(r"^release:.*?(?=^\S|\Z)", (ROOT / "mk" / "flow.mk").read_text(), re.M | re.S).group(0)
    assert "-m kuls.signoff.figcheck --only pending" in release


# ----------------------------------------------------------------------------------------- numbers and the comparator

@pytest.mark.parametrize("text,found", [
    ("kuls_tscwls_x1_typ_1p20V_0p40V_27C.lib", []),
    ("sg13g2_buf_1 c0380 MI1P x1 kuls.vmin/2", ["2"]),
    ("the load's C*VDD^2", []),
    ("mos_sf, −25 °C, VDD 1.32 V", ["−25", "1.32"]),
    ("VDDL -10 %, VDD +10 %", ["-10", "+10"]),
    ("transitions 20-80 %", ["20", "80"]),
    ("200 (1..200)", ["200", "1", "200"]),
    ("value: 9.623982853048411e-09", ["9.623982853048411e-09"]),
    ("9.62 (9.34 / 9.91)", ["9.62", "9.34", "9.91"]),
    ("27C 5mV", ["27", "5"]),          # a number glued to its unit is still a number
])
def test_numbers_are_found_and_names_are_not(text, found):
    assert [text[s:e] for s, e in fc.numbers(text)] == found


PRINTED = ["9.62", "0.04995", "941", "72.5760", "9.62398e-09", "-25", "20", "0.290", "+10"]


@pytest.mark.parametrize("printed", PRINTED)
@pytest.mark.parametrize("side", [1, -1])
def test_half_a_unit_passes_and_just_past_fails(printed, side):
    v, unit = fc.parse_number(printed)
    assert fc.agrees(printed, v)
    assert fc.agrees(printed, v + side * 0.5 * unit)                      # exactly at the half: passes
    assert not fc.agrees(printed, v + side * 0.5 * unit * (1 + 1e-6))     # a millionth of a unit past: fails
    assert not fc.agrees(printed, v + side * unit)                        # one unit of the last digit: fails
    assert not fc.agrees(printed, 2 * v)                                  # doubled


def test_a_double_printed_in_full_is_compared_exactly():
    v = 9.623982853048411e-09           # repr: its last digit (1e-24) is finer than the double (ulp 1.7e-24)
    assert fc.agrees(repr(v), v)
    assert not fc.agrees(repr(v), math.nextafter(v, math.inf))
    assert not fc.agrees(repr(v), math.nextafter(v, -math.inf))
    assert not fc.agrees("9.623982853048412e-09", v) and not fc.agrees("9.623982853048410e-09", v)


def test_unit_of_the_last_digit():
    assert fc.parse_number("9.62") == (9.62, pytest.approx(0.01))
    assert fc.parse_number("941") == (941.0, 1.0)
    assert fc.parse_number("9.623982853048411e-09")[1] == pytest.approx(1e-24)
    assert fc.parse_number("−25") == (-25.0, 1.0)


def test_liberty_units_are_read_as_declared():
    text = (ROOT / LIB).read_text()
    lib = fc.read_liberty(ROOT / LIB, CELL)
    assert (lib.time, lib.cap, lib.volt, lib.leak) == (1e-9, 1e-15, 1.0, 1e-9)
    assert lib.energy == pytest.approx(1e-15)
    p = ROOT / "build" / "figcheck_unit_case.lib"
    p.parent.mkdir(exist_ok=True)
    try:
        p.write_text(text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";')
                     .replace("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pf);"))
        lib = fc.read_liberty(p, CELL)
        assert (lib.leak, lib.cap) == (1e-12, 1e-12) and lib.energy == pytest.approx(1e-12)
    finally:
        p.unlink()


# ----------------------------------------------------------------------------------------- the repository

def failures(root: Path, only=None) -> list[str]:
    return [f for d in fc.documents(root, root / "build" / "results", only) for f in d.failures]


def test_repository_figures_all_traced(root):
    for name in ("bench_kuls_tscwls_x1_mos_tt.json", "bench_kuls_tscwls_x1_mos_ss.json", f"pinaccess_{CELL}.json"):
        assert (root / "build" / "results" / name).is_file(), f"build/results/{name}: run `make bench pinaccess`"
    docs = fc.documents(root, root / "build" / "results")
    assert {d.rel for d in docs} >= {REPORT, DATASHEET, PENDING}
    assert [f for d in docs for f in d.failures] == []
    for d in docs:     # every number of each document is claimed, and most are checked against a value
        claimed = sum(1 for i, ln in enumerate(d.lines) for s, e in fc.numbers(ln)
                      if any(a <= s and e <= b for a, b in d.covered[i]))
        total = sum(len(fc.numbers(ln)) for ln in d.lines)
        assert claimed == total and d.traced > 0, d.rel


# ----------------------------------------------------------------------------------------- copies of the repository

def _copy(dst: Path) -> Path:
    dst.mkdir(parents=True)
    for name in ("Makefile", "mk", "kuls", "cells", "docs", "reports", "block"):
        src = ROOT / name
        if src.is_dir():
            shutil.copytree(src, dst / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(src, dst / name)
    (dst / "tests").mkdir()
    for p in ROOT.glob("tests/test_*.py"):       # the catalogue's damage kinds are read from the test modules
        shutil.copy2(p, dst / "tests" / p.name)
    res = dst / "build" / "results"
    res.mkdir(parents=True)
    for pat in ("bench_*.json", "pinaccess_*.json"):
        for p in (ROOT / "build" / "results").glob(pat):
            shutil.copy2(p, res / p.name)
    for deck in (ROOT / "build").glob("*/char/bench_*/tran/deck.sp"):
        d = dst / deck.relative_to(ROOT)
        d.parent.mkdir(parents=True)
        shutil.copy2(deck, d)
    for v in ("venv", "venv-hdl21", "venv-kpex"):
        (dst / "build" / v).symlink_to((ROOT / "build" / v).resolve())
    return dst


@pytest.fixture(scope="module")
def base(tmp_path_factory) -> Path:
    return _copy(tmp_path_factory.mktemp("figcheck") / "repo")


@pytest.fixture
def repo(base, tmp_path) -> Path:
    dst = tmp_path / "repo"
    shutil.copytree(base, dst, symlinks=True)
    return dst


def edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert text.count(old) == count, (path, old, text.count(old))
    path.write_text(text.replace(old, new))


def make(repo: Path, *targets: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    return subprocess.run(["make", "--no-print-directory", *NO_SETUP, *targets], cwd=repo, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def python(repo: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run([str(repo / "build" / "venv" / "bin" / "python"), *args], cwd=repo, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def test_copy_passes(base):
    assert failures(base) == []


# ---- a printed figure one unit off, on each side

PRINTED_EDITS = [   # (file, printed text, the same with one figure one unit of its last digit up, and down)
    (REPORT, "| kuls_tscwls_x1 | 9.60 |", "| kuls_tscwls_x1 | 9.61 |", "| kuls_tscwls_x1 | 9.59 |"),
    (REPORT, "| 72.58 | 20 × 2 |", "| 72.59 | 20 × 2 |", "| 72.57 | 20 × 2 |"),
    (REPORT, "| X | 6 |", "| X | 7 |", "| X | 5 |"),
    (REPORT, "| 97.8 | 0.700 |", "| 97.9 | 0.700 |", "| 97.7 | 0.700 |"),
    (REPORT, "| 0.700 nW | <= 1.000 nW |", "| 0.701 nW | <= 1.000 nW |", "| 0.699 nW | <= 1.000 nW |"),
    (REPORT, "| 44.03 / 2.61 /", "| 44.04 / 2.61 /", "| 44.02 / 2.61 /"),
    (REPORT, "## Bench (1 MHz, 50 %,", "## Bench (1 MHz, 51 %,", "## Bench (1 MHz, 49 %,"),
    (DATASHEET, "| !A | 0.4762 |", "| !A | 0.4763 |", "| !A | 0.4761 |"),
    (DATASHEET, "rise 8.044 fF", "rise 8.045 fF", "rise 8.043 fF"),
    (DATASHEET, "| 0.5 ns | 30.71 / 18.00 |", "| 0.5 ns | 30.72 / 18.00 |", "| 0.5 ns | 30.70 / 18.00 |"),
    (DATASHEET, "| size | 9.60 x 7.56 um", "| size | 9.61 x 7.56 um", "| size | 9.59 x 7.56 um"),
    (DATASHEET, "| VSS | VSS | 0.53 / 0.3 |", "| VSS | VSS | 0.54 / 0.3 |", "| VSS | VSS | 0.52 / 0.3 |"),
    (DATASHEET, "| mos_tt (pex) | 9.621 |", "| mos_tt (pex) | 9.622 |", "| mos_tt (pex) | 9.620 |"),
    (SIZING, "| 1 | c0380 | 7.0703 |", "| 1 | c0380 | 7.0704 |", "| 1 | c0380 | 7.0702 |"),
    (SIZING, "MI1P 2.45/0.13 (2)", "MI1P 2.46/0.13 (2)", "MI1P 2.44/0.13 (2)"),
    (SIZING, "seed 2026,", "seed 2027,", "seed 2025,"),
    (SIZING, "(5 mV)", "(6 mV)", "(4 mV)"),
    (PENDING, "  measured: 9.62 ns\n", "  measured: 9.63 ns\n", "  measured: 9.61 ns\n"),
    (PENDING, "  target: <= 16 sites\n", "  target: <= 17 sites\n", "  target: <= 15 sites\n"),
    (PENDING, "  issue: 7\n- id: figure/kuls_wls_x1/vddl-min-ss", "  issue: 8\n- id: figure/kuls_wls_x1/vddl-min-ss",
     "  issue: 6\n- id: figure/kuls_wls_x1/vddl-min-ss"),
]


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("rel,old,up,down", PRINTED_EDITS,
                         ids=[f"{e[0].split('/')[-1]}:{e[1][:24]}" for e in PRINTED_EDITS])
def test_printed_figure_one_unit_off_fails(repo, rel, old, up, down, side):
    assert failures(repo) == []
    edit(repo / rel, old, (up, down)[side])
    f = failures(repo)
    assert len(f) == 1 and f[0].startswith(rel) and "printed" in f[0], f


@pytest.mark.parametrize("new", ["9.621070788982253e-09", "9.621070788982251e-09"])
def test_full_precision_value_one_unit_off_fails(repo, new):
    """docs/pending.yaml quotes a figure's value as Python prints a double (its digits finer than the double):
    compared in exact decimals, one unit of its last digit either side fails."""
    edit(repo / PENDING, "  value: 9.621070788982252e-09\n", f"  value: {new}\n")
    f = failures(repo, ["pending"])
    assert len(f) == 1 and "figure/kuls_tscwls_x1/delay-tt value: printed" in f[0], f


# ---- a source moved to exactly half a unit from the printed figure passes; a millionth of a unit past fails

def _set_json(path: Path, key: str, value) -> None:
    data = json.loads(path.read_text())
    node = data
    *parents, last = key.split(".")
    for p in parents:
        node = node[p]
    node[last] = value
    path.write_text(json.dumps(data, indent=1))


HALF = [   # (source, how to set it, printed value, its unit, the source's scale to the printed unit)
    (f"build/results/bench_{CELL}_mos_tt.json", "figures.energy_j", 97.8, 0.1, 1e-15),
    (f"build/results/bench_{CELL}_mos_ss.json", "figures.static_w", 0.089, 0.001, 1e-9),
    (f"reports/results/mc_{CELL}_tt_0p30.json", "static_w.p95", 0.956, 0.001, 1e-9),
    (f"reports/results/vmin_{CELL}.json", "cases.tt_27C.lowest_vddl_nominal_v", 0.210, 0.001, 1.0),
]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rel,key,printed,unit,scale", HALF, ids=[h[1] for h in HALF])
def test_result_at_half_a_unit_passes_and_just_past_fails(repo, rel, key, printed, unit, scale, side):
    def put(v):
        _set_json(repo / rel, key, v)
        if key == "cases.tt_27C.lowest_vddl_nominal_v":     # at tt the applied VDDL is the nominal one
            _set_json(repo / rel, "cases.tt_27C.lowest_vddl_applied_v", v)
    put((printed + side * 0.5 * unit) * scale)
    assert [f for f in failures(repo) if "pending" not in f] == []
    put((printed + side * 0.5 * unit * (1 + 1e-6)) * scale)
    f = failures(repo, ["report", "datasheet"])
    assert f and all("printed" in x for x in f), f


@pytest.mark.parametrize("side", [1, -1])
def test_liberty_at_half_a_unit_passes_and_just_past_fails(repo, side):
    # the datasheet prints leakage !A on VDD (0.476222 nW in the Liberty) as 0.4762: unit 1e-4
    edit(repo / LIB, "value : 0.476222;", f"value : {0.4762 + side * 0.5e-4:.10g};")
    assert failures(repo, ["datasheet"]) == []
    edit(repo / LIB, f"value : {0.4762 + side * 0.5e-4:.10g};", f"value : {0.4762 + side * 0.5e-4 * (1 + 1e-5):.12g};")
    f = failures(repo, ["datasheet"])
    assert len(f) == 1 and "leakage !A VDD: printed 0.4762" in f[0], f


@pytest.mark.parametrize("side", [1, -1])
def test_cdl_at_half_a_unit_passes_and_just_past_fails(repo, side):
    # the datasheet prints MC1's W (0.53 um in the CDL) as 0.53: unit 0.01
    cdl = repo / "cells" / CELL / f"{CELL}.cdl"
    edit(cdl, "MMC1 VN VINB VSS VSS sg13_lv_nmos w=0.53u",
         f"MMC1 VN VINB VSS VSS sg13_lv_nmos w={0.53 + side * 0.005:.6g}u")
    assert failures(repo, ["datasheet"]) == []
    edit(cdl, f"w={0.53 + side * 0.005:.6g}u", f"w={0.53 + side * 0.005 * (1 + 1e-5):.9g}u")
    f = failures(repo, ["datasheet"])
    assert len(f) == 1 and "MC1 W / L: printed 0.53" in f[0], f


def _set_vmin_tt(repo: Path, v: float) -> None:
    _set_json(repo / f"reports/results/vmin_{CELL}.json", "cases.tt_27C.lowest_vddl_nominal_v", v)
    _set_json(repo / f"reports/results/vmin_{CELL}.json", "cases.tt_27C.lowest_vddl_applied_v", v)
    for args in (MAKE_REPORT, ["pending"], ["compare-vmin"]):
        r = make(repo, *args)
        assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("value,met", [(0.22, True), (0.225, False)])
def test_target_at_and_one_step_past_its_limit(repo, value, met):
    """vddl-min-tt: <= 0.22 V, quoted to 0.005 V. Regenerated by the sound writers, the report's `met?` and the
    pending row agree with figcheck's own comparison at the limit and one step past it."""
    _set_vmin_tt(repo, value)
    row = next(ln for ln in (repo / REPORT).read_text().splitlines()
               if ln.startswith("| lowest converting VDDL, mos_tt"))
    assert row.split(" | ")[3] == ("yes" if met else "NO")
    assert ("figure/kuls_tscwls_x1/vddl-min-tt" in {r["id"] for r in _rows(repo)}) is not met
    assert failures(repo) == []


def test_comparison_fault_at_the_limit_fails(repo):
    """The shared evaluation with `<` for `<=`: at exactly the limit the report says NO and the pending list
    holds the row; figcheck's own comparison says met."""
    edit(repo / TARGETS_PY, 'COMPARE = {"<=": operator.le, ">=": operator.ge}',
         'COMPARE = {"<=": operator.lt, ">=": operator.ge}')
    _set_vmin_tt(repo, 0.22)
    f = failures(repo)
    assert any("vddl-min-tt met?: 'NO' is not 'yes'" in x for x in f), f
    assert any("row figure/kuls_tscwls_x1/vddl-min-tt: built/met as far as figcheck reads" in x for x in f), f


# ---- numbers nothing claims, rows missing, rows of no source

@pytest.mark.parametrize("rel,old,new,says", [
    (DATASHEET, "drive 1, KULS", "drive 1 (3 runs), KULS", "traced to no source"),
    (REPORT, "## Pin access (on-grid Metal2 access points)", "## Pin access (on-grid Metal2 access points, 2 needed)",
     "traced to no source"),
    (REPORT, "| A | 2 |\n", "", "pins printed ['X']"),
    (REPORT, "| mos_ss | 33.46", "| mos_ff | 33.46", "corner 'mos_ff' has no committed bench result"),
    (DATASHEET, "| MCK | nmos", "| MCX | nmos", "device MCX is not MMCX"),
    (DATASHEET, "| A | 0.8413 | 0.03181 |\n", "", "leakage when A on VDD not printed"),
    (DATASHEET, "| 6 ns | 8.757 / 9.338 | 8.868 / 9.478 | 9.347 / 9.902 |\n", "", "delay: 2 rows, the Liberty has 3"),
    (PENDING, "  issue: 5\n- id: figure/kuls_tscwls_x1/width",
     "  issue: 5\n  note: 3\n- id: figure/kuls_tscwls_x1/width", "field note is not a pending row's"),
])
def test_untraced_number_or_dropped_row_fails(repo, rel, old, new, says):
    edit(repo / rel, old, new)
    f = failures(repo)
    assert any(says in x for x in f), f


def test_sizing_report_agrees_with_its_search_space(repo):
    edit(repo / "cells" / CELL / "search.yaml", "seed: 2026\n", "seed: 2027\n")
    f = failures(repo, ["report"])
    assert len(f) == 1 and "search counts: printed 2026" in f[0] and "2027" in f[0], f


def test_figures_table_needs_every_target(repo):
    text = (repo / REPORT).read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("| energy per transition"))
    edit(repo / REPORT, line + "\n", "")
    assert any("no row for target energy-tt" in x for x in failures(repo))


def test_report_nobody_reads_fails(repo):
    (repo / "reports" / "notes.md").write_text("# notes\n\nno numbers here\n")
    assert any(x.startswith("reports/notes.md: no rule of figcheck reads") for x in failures(repo, ["report"]))


# ---- the pending list: every owed row, no row for what is built

def _rows(repo: Path) -> list[dict]:
    return yaml.safe_load((repo / PENDING).read_text())


def _write_rows(repo: Path, rows: list[dict]) -> None:
    head = "".join(ln for ln in (repo / PENDING).read_text().splitlines(True) if ln.startswith("#"))
    (repo / PENDING).write_text(head + yaml.safe_dump(rows, sort_keys=False, allow_unicode=True, width=120))


def test_rewritten_list_passes(repo):
    _write_rows(repo, _rows(repo))
    assert failures(repo, ["pending"]) == []


@pytest.mark.parametrize("rid", ["figure/kuls_tscwls_x1/width", "liberty/kuls_tscwls_x1/typ", "view/kuls_cls_x1/lef",
                                 "damage/kuls_cls_x1/spacing_cut", "block/kuls_tiehi/lsbus4"])
def test_one_owed_row_deleted_fails(repo, rid):
    rows = _rows(repo)
    assert rid in {r["id"] for r in rows}
    _write_rows(repo, [r for r in rows if r["id"] != rid])
    f = failures(repo, ["pending"])
    assert any(x.startswith(f"{PENDING}: no row for {rid}:") for x in f), f
    assert any(f"holds {len(rows) - 1} row(s); the catalogue and results owe at least {len(rows)}" in x for x in f), f


def test_row_for_a_built_item_fails(repo):
    rows = _rows(repo)
    _write_rows(repo, rows + [{"id": f"view/{CELL}/lef", "kind": "view", "item": f"{CELL}: LEF",
                               "target": f"cells/{CELL}/{CELL}.lef holds MACRO {CELL} ... END {CELL} with a SIZE",
                               "measured": "not built: claimed", "issue": 5}])
    assert any(f"row view/{CELL}/lef: built/met as far as figcheck reads" in x for x in failures(repo, ["pending"]))


@pytest.mark.parametrize("path,owed", [
    (f"cells/{CELL}/{CELL}.v", f"view/{CELL}/verilog"),
    (f"cells/{CELL}/sticks.py", f"damage/{CELL}/spacing_cut"),
])
def test_item_unbuilt_in_the_copy_is_owed(repo, path, owed):
    (repo / path).unlink()
    assert any(x.startswith(f"{PENDING}: no row for {owed}:") for x in failures(repo, ["pending"]))


def test_block_use_is_read_without_comments(repo):
    v = repo / "block" / "lsbus4" / "kuls_lsbus4.v"
    text = v.read_text()
    commented, n = re.subn(rf"^(\s*)({CELL}\s+\w+\s*\()", r"\1// \2", text, flags=re.M)
    assert n, "the block instantiates the cell"
    v.write_text(commented)
    assert any(x.startswith(f"{PENDING}: no row for block/{CELL}/lsbus4:") for x in failures(repo, ["pending"]))


# ----------------------------------------------------------------------------------------- faults in the writers

REPORT_PY, DATASHEET_PY, TARGETS_PY, CATALOGUE_PY, SIZING_PY = (
    "kuls/flow/report.py", "kuls/views/datasheet.py", "kuls/flow/targets.py", "kuls/flow/catalogue.py",
    "kuls/char/sizing.py")
DATASHEET_CMD = ["-m", "kuls.views.datasheet", "--cell", CELL, "--results", "build/results", "--out", DATASHEET]

WRITER_FAULTS = {   # name: (file, old, new, what must fail)
    "report size doubled": (REPORT_PY, "out.append(f\"| {name} | {w:.2f} | {h:.2f} | {w * h:.2f} |",
                            "out.append(f\"| {name} | {2 * w:.2f} | {h:.2f} | {2 * w * h:.2f} |",
                            f"{REPORT}:29: {CELL} width: printed 19.20"),
    "report pin access doubled": (REPORT_PY, "out.append(f\"| {pin} | {p['count']} |\")",
                                  "out.append(f\"| {pin} | {2 * p['count']} |\")", "pin X points: printed 12"),
    "report bench energy doubled": (REPORT_PY, "| {f['energy_j'] * 1e15:.1f} |", "| {f['energy_j'] * 2e15:.1f} |",
                                    "mos_tt energy: printed 195.6"),
    "report static power doubled": (REPORT_PY, "| {f['static_w'] * 1e9:.3f} |", "| {f['static_w'] * 2e9:.3f} |",
                                    "mos_tt static: printed 1.399"),
    "report Monte Carlo static doubled": (REPORT_PY, 'f"{s[k] * 1e9:.3f}"', 'f"{s[k] * 2e9:.3f}"',
                                         "Monte Carlo tt_0p30 static: printed 1.398"),
    "figures doubled in the shared evaluation": (TARGETS_PY,
                                                 "return f\"{value / t['scale']:.{t['digits']}f} {t['unit']}\"",
                                                 "return f\"{2 * value / t['scale']:.{t['digits']}f} {t['unit']}\"",
                                                 "delay-tt now: printed 19.24"),
    "datasheet size doubled": (DATASHEET_PY, "| size | {size[0]:.2f} x", "| size | {2 * size[0]:.2f} x",
                               "size: printed 19.20"),
    "datasheet leakage doubled": (DATASHEET_PY, "{leak['VDD'][w]:.4g} | {leak['VDDL'][w]:.4g}",
                                  "{2 * leak['VDD'][w]:.4g} | {2 * leak['VDDL'][w]:.4g}",
                                  "leakage !A VDD: printed 0.9524"),
    "datasheet energy doubled": (DATASHEET_PY, "ip = liberty.internal_power_tables(lib, cell)",
                                 "ip = {pg: {e: (t[0], t[1], [[2 * v for v in r] for r in t[2]]) "
                                 "for e, t in d.items()} for pg, d in liberty.internal_power_tables(lib, cell).items()}",
                                 "VDD energy [0][0]: printed 61.41"),
    "datasheet input capacitance doubled": (DATASHEET_PY, "rise {float(pa.attr('rise_capacitance')):.3f} fF",
                                            "rise {2 * float(pa.attr('rise_capacitance')):.3f} fF",
                                            "input capacitance: printed 16.087"),
    "datasheet bench energy doubled": (DATASHEET_PY, "{_f(g('energy_j', 1e15), 1)}", "{_f(g('energy_j', 2e15), 1)}",
                                       "mos_tt energy: printed 195.6"),
    "sizing report energy doubled": (SIZING_PY, "f'{e * 1e15:.1f}'", "f'{e * 2e15:.1f}'", "c0380: printed 204.6"),
    "datasheet delay edges swapped": (DATASHEET_PY, 'arcs["cell_rise"], arcs["cell_fall"]',
                                      'arcs["cell_fall"], arcs["cell_rise"]', "delay [0][0]: printed 5.830"),
}


def _rebuild(repo: Path, path: str) -> None:
    """The views the faulty writer makes, rebuilt with the project's own commands."""
    if path == DATASHEET_PY:     # the datasheet line of `make views` (its Liberty line needs `make char`)
        r = python(repo, *DATASHEET_CMD)
    elif path == SIZING_PY:      # the report from the committed summary (the search itself takes an hour)
        r = make(repo, "sizing-report", f"CELL={CELL}")
    else:
        r = make(repo, *MAKE_REPORT)
        assert f"-m kuls.flow.report {CELL}" in r.stdout, r.stdout + r.stderr
        if r.returncode == 0 and path == TARGETS_PY:
            r = make(repo, "pending")
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("name", list(WRITER_FAULTS))
def test_writer_fault_fails(repo, name):
    path, old, new, says = WRITER_FAULTS[name]
    before = {p: (repo / p).read_text() for p in (REPORT, DATASHEET, PENDING, SIZING)}
    _rebuild(repo, path)             # the sound writer rebuilds what is committed
    assert {p: (repo / p).read_text() for p in before} == before
    edit(repo / path, old, new)
    _rebuild(repo, path)
    assert {p: (repo / p).read_text() for p in before} != before, "the fault changed no view"
    f = failures(repo)
    assert any(says in x for x in f), f
    r = make(repo, "figcheck")
    assert r.returncode != 0 and "figcheck: FAIL" in r.stdout, r.stdout + r.stderr


def test_generator_dropping_every_row_fails_release(repo):
    """The issue's fault: the pending list's generator finds everything built and met, `make pending` writes an
    empty list; its own gate then passes, `make release` must not."""
    edit(repo / CATALOGUE_PY, "        return self.reason is None\n", "        return True\n")
    edit(repo / TARGETS_PY,
         "    met = value is not None and not unmet and meets(value, t[\"compare\"], t[\"limit\"])\n", "    met = True\n")
    edit(repo / TARGETS_PY, "missing (`{t['make']}`)\", False)", "missing (`{t['make']}`)\", True)")
    r = make(repo, "pending")
    assert r.returncode == 0 and _rows(repo) == [], r.stdout + r.stderr
    r = python(repo, "-m", "kuls.flow.pending", "--release")
    assert r.returncode == 0, "the fault is not one the generator's own gate misses"
    r = make(repo, "release")
    assert r.returncode != 0 and "no row for figure/kuls_tscwls_x1/delay-tt" in r.stdout, r.stdout + r.stderr
    assert "the catalogue and results owe at least" in r.stdout


def test_rows_deleted_from_the_committed_list_fail_release(repo):
    _write_rows(repo, [])
    r = make(repo, "release")
    assert r.returncode != 0, r.stdout + r.stderr
    f = failures(repo, ["pending"])
    assert any("holds 0 row(s); the catalogue and results owe at least" in x for x in f), f


@pytest.mark.parametrize("old,new,says", [
    ('"ss_27C": [0.45, 0.6]', '"ss_27C": [0.45, 0.7]', "check points: printed 0.6"),
    ("every 25 mV above", "every 50 mV above", "spot check: printed 50"),
])
def test_sizing_check_points_and_spot_step_are_traced(repo, old, new, says):
    """kuls_wls_x1's search had check points and a spot check: a search space that says other check points, or a
    report that prints another spot step, fails."""
    rel = "cells/kuls_wls_x1/search.yaml" if "ss_27C" in old else "reports/sizing_kuls_wls_x1.md"
    edit(repo / rel, old, new)
    f = failures(repo, ["report"])
    assert any(says in x for x in f), f
