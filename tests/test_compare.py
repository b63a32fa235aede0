"""TSCWLS x1 against WLS x1 (kuls/char/compare.py, `make compare`, `make compare-check`) and its report's trace
(kuls/signoff/figcheck.py check_compare).

- the committed reports/results/compare.json is of schema kuls.compare/1: cell and reference named, the three VDDL
  points, each cell's figures, EDP = delay x energy, the ratio = TSCWLS EDP / WLS EDP (not inverted);
- the report is the rendering of the committed result and figcheck traces it cleanly; on a copy, a figure doubled
  in the report, a ratio inverted in the result, a vmin figure that is not its file's fail figcheck;
- --check (no simulator: the bench seam run_point replaced) passes a fresh run just inside the stated tolerance
  and fails one just past it, and fails a changed verdict;
- a cell without its committed vmin file is "not measured yet", in the result, the report and figcheck's reading.
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from kuls.char import compare as cmp
from kuls.signoff import figcheck as fc

ROOT = Path(__file__).resolve().parents[1]
RESULT = ROOT / cmp.RESULT
COMMITTED = json.loads(RESULT.read_text())


def copy_tree(dst: Path) -> Path:
    """The files figcheck's reading of the comparison report needs, under dst."""
    for rel in (cmp.RESULT, cmp.REPORT, Path("kuls/char/vmin.py"),
                *(Path(f"reports/results/vmin_{c}.json") for c in cmp.CELLS)):
        if (ROOT / rel).is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / rel, dst / rel)
    return dst


def trace(root: Path) -> list[str]:
    return fc.check_compare(root).failures


def write_json(root: Path, d: dict) -> None:
    (root / cmp.RESULT).write_text(json.dumps(d, indent=1) + "\n")


# ---------------------------------------------------------------------------------------------- the committed result

def test_committed_result_schema():
    d = COMMITTED
    assert d["schema"] == "kuls.compare/1"
    assert (d["cell"], d["reference"]) == ("kuls_tscwls_x1", "kuls_wls_x1")
    assert d["netlist_kind"] == "pex"
    assert d["setup"]["corner"] == "mos_tt" and d["setup"]["vdd"] == 1.2
    assert list(d["points"]) == ["vddl_0p30", "vddl_0p40", "vddl_0p60"]
    for k, p in d["points"].items():
        assert cmp.point_key(p["vddl_v"]) == k
        for c in cmp.CELLS:
            f = p["cells"][c]["figures"]
            assert f["vddl_v"] == p["vddl_v"] and f["vdd_v"] == d["setup"]["vdd"]
            for key in ("delay_s", "delay_rise_s", "delay_fall_s", "energy_j", "static_w", "edp_js", "duty"):
                assert isinstance(f[key], float) and f[key] > 0, (k, c, key)
            assert f["edp_js"] == pytest.approx(f["delay_s"] * f["energy_j"], rel=1e-12)
            assert isinstance(p["cells"][c]["judge"]["pass"], bool)
        t, w = (p["cells"][c]["figures"]["edp_js"] for c in cmp.CELLS)
        assert p["edp_ratio"] == pytest.approx(t / w, rel=1e-12)     # TSCWLS over WLS, not WLS over TSCWLS
    assert set(d["vmin"]) == set(cmp.CELLS) and d["vmin_columns"] == cmp.VMIN_COLUMNS
    for c, e in d["vmin"].items():
        assert e["file"] == f"reports/results/vmin_{c}.json"
        assert e["measured"] == (ROOT / e["file"]).is_file()
    assert d["paper"]["file"] == cmp.PAPER_QUOTE["file"] and d["paper"]["lines"] == list(cmp.PAPER_QUOTE["lines"])
    assert len(d["paper"]["text"]) == d["paper"]["lines"][1] - d["paper"]["lines"][0] + 1


def test_committed_report_is_the_rendering_of_the_committed_result():
    assert (ROOT / cmp.REPORT).read_text() == cmp.render(COMMITTED)


def test_committed_report_traces_cleanly():
    doc = fc.check_compare(ROOT)
    assert doc.failures == [] and doc.traced > 0


def test_figcheck_dispatches_the_comparison_report():
    docs = fc.documents(ROOT, ROOT / "build" / "results", ["report"])
    assert "reports/compare.md" in [d.rel for d in docs]


# ---------------------------------------------------------------------------------------------- the ratio

def fake_runs(edp: dict[str, float]) -> dict:
    """Runs of both cells at every point: delay 1 ns, energy edp / 1 ns, converting."""
    out = {}
    for v in cmp.POINTS:
        out[cmp.point_key(v)] = {c: {"figures": {"delay_s": 1e-9, "energy_j": edp[c] / 1e-9, "edp_js": edp[c]},
                                     "judge": {"pass": True, "reasons": []}} for c in cmp.CELLS}
    return out


def test_ratio_is_tscwls_over_wls(tmp_path):
    d = cmp.assemble(fake_runs({"kuls_tscwls_x1": 2e-21, "kuls_wls_x1": 4e-21}), {}, tmp_path, paper={})
    assert all(p["edp_ratio"] == pytest.approx(0.5) for p in d["points"].values())
    assert cmp.edp_ratio(None, 4e-21) is None and cmp.edp_ratio(2e-21, None) is None


def test_inverted_ratio_in_the_result_fails_figcheck(tmp_path):
    root = copy_tree(tmp_path)
    d = json.loads((root / cmp.RESULT).read_text())
    for p in d["points"].values():
        p["edp_ratio"] = 1 / p["edp_ratio"]
    write_json(root, d)
    (root / cmp.REPORT).write_text(cmp.render(d))      # the writer printing the swapped ratio faithfully
    fails = trace(root)
    assert len([f for f in fails if "EDP ratio" in f]) == len(d["points"]), fails


# ---------------------------------------------------------------------------------------------- the report's trace

def test_figure_doubled_in_the_report_fails_figcheck(tmp_path):
    root = copy_tree(tmp_path)
    f = COMMITTED["points"]["vddl_0p40"]["cells"]["kuls_wls_x1"]["figures"]
    old = f"| kuls_wls_x1 | {f['delay_s'] * 1e9:.2f} ("
    new = f"| kuls_wls_x1 | {2 * f['delay_s'] * 1e9:.2f} ("
    text = (root / cmp.REPORT).read_text()
    assert text.count(old) == 1
    (root / cmp.REPORT).write_text(text.replace(old, new))
    fails = trace(root)
    assert len(fails) == 1 and "vddl_0p40 kuls_wls_x1 delay" in fails[0], fails


def test_figure_doubled_in_the_result_fails_figcheck(tmp_path):
    """A writer that doubles a figure in the result: the EDP no longer equals delay x energy."""
    root = copy_tree(tmp_path)
    d = json.loads((root / cmp.RESULT).read_text())
    d["points"]["vddl_0p60"]["cells"]["kuls_tscwls_x1"]["figures"]["energy_j"] *= 2
    write_json(root, d)
    (root / cmp.REPORT).write_text(cmp.render(d))
    fails = trace(root)
    assert any("vddl_0p60 kuls_tscwls_x1 EDP" in f for f in fails), fails


def test_unclaimed_number_fails_figcheck(tmp_path):
    root = copy_tree(tmp_path)
    with (root / cmp.REPORT).open("a") as fh:
        fh.write("\nThe ratio improves by 12 % at low VDDL.\n")
    assert any("number 12 traced to no source" in f for f in trace(root))


def test_quote_must_be_the_reference_files_lines(tmp_path):
    root = copy_tree(tmp_path)
    text = (root / cmp.REPORT).read_text()
    line = COMMITTED["paper"]["text"][0]
    assert f"> {line}\n" in text
    (root / cmp.REPORT).write_text(text.replace(f"> {line}\n", f"> {line.replace('97.1', '79.1')}\n"))
    assert any("quoted line" in f for f in trace(root))


def test_vmin_figure_not_its_files_fails_figcheck(tmp_path):
    root = copy_tree(tmp_path)
    vf = root / "reports/results/vmin_kuls_tscwls_x1.json"
    v = json.loads(vf.read_text())
    v["cases"]["tt_27C"]["lowest_vddl_nominal_v"] += 0.005
    v["cases"]["tt_27C"]["lowest_vddl_applied_v"] += 0.005
    vf.write_text(json.dumps(v))
    assert any("vmin kuls_tscwls_x1 tt" in f for f in trace(root))


# ---------------------------------------------------------------------------------------------- --check

@pytest.fixture
def check_tree(tmp_path, monkeypatch):
    """A repository copy and a build folder whose netlists exist; run_point answers from the committed result,
    each figure in `scale` multiplied by its factor."""
    root = copy_tree(tmp_path / "repo")
    build = tmp_path / "build"
    for c in cmp.CELLS:
        p = build / c / "pex" / f"{c}.pex.spice"
        p.parent.mkdir(parents=True)
        p.write_text("* stand-in: run_point is replaced\n")
    scale: dict[tuple[str, str], float] = {}
    verdict: dict[str, bool] = {}

    def run_point(netlist, cell, s, run_dir):
        assert s.corner == "mos_tt" and Path(netlist).is_file()
        k = cmp.point_key(s.vddl)
        f = dict(COMMITTED["points"][k]["cells"][cell]["figures"])
        for (kk, key), x in scale.items():
            if kk == f"{k}.{cell}":
                f[key] *= x
        if verdict.get(f"{k}.{cell}") is False:
            f["duty"] = 0.3
        return f

    monkeypatch.setattr(cmp, "run_point", run_point)

    def run():
        return cmp.main(["--check", "--jobs", "2", "--root", str(root), "--build", str(build)])
    return root, scale, verdict, run


def test_check_passes_the_committed_figures(check_tree):
    root, _, _, run = check_tree
    before = (root / cmp.RESULT).read_text(), (root / cmp.REPORT).read_text()
    assert run() == 0
    assert ((root / cmp.RESULT).read_text(), (root / cmp.REPORT).read_text()) == before    # writes nothing committed


@pytest.mark.parametrize("key", ["delay_s", "energy_j", "static_w"])
@pytest.mark.parametrize("side", [+1, -1])
def test_check_just_inside_passes_just_past_fails(check_tree, capsys, key, side):
    root, scale, _, run = check_tree
    tol = COMMITTED["check_reltol"]
    assert tol == cmp.CHECK_RELTOL
    scale[("vddl_0p40.kuls_wls_x1", key)] = 1 + side * 0.99 * tol
    assert run() == 0
    scale[("vddl_0p40.kuls_wls_x1", key)] = 1 + side * 1.01 * tol
    assert run() == 1
    assert f"vddl_0p40.kuls_wls_x1.{key}: committed" in capsys.readouterr().out


def test_check_fails_a_ratio_past_its_tolerance(check_tree, capsys):
    root, scale, _, run = check_tree
    scale[("vddl_0p30.kuls_tscwls_x1", "edp_js")] = 1 + 1.01 * cmp.CHECK_RELTOL
    assert run() == 1
    assert "vddl_0p30.edp_ratio: committed" in capsys.readouterr().out


def test_check_fails_a_changed_verdict(check_tree, capsys):
    root, _, verdict, run = check_tree
    verdict["vddl_0p30.kuls_wls_x1"] = False
    assert run() == 1
    assert "vddl_0p30.kuls_wls_x1.judge" in capsys.readouterr().out


def test_check_fails_a_stale_report(check_tree):
    root, _, _, run = check_tree
    with (root / cmp.REPORT).open("a") as fh:
        fh.write("\n")
    assert run() == 1


def test_check_tolerance_is_relative_to_the_committed_value():
    a = {"check_reltol": 1e-3, "points": {"p": {"edp_ratio": 1.0, "cells": {}}}}
    b = {"points": {"p": {"edp_ratio": 1.0 + 0.999e-3, "cells": {}}}}
    c = {"points": {"p": {"edp_ratio": 1.0 + 1.001e-3, "cells": {}}}}
    assert not [w for w in cmp.check_against(a, b) if "edp_ratio" in w]
    assert [w for w in cmp.check_against(a, c) if "edp_ratio" in w]
    assert cmp.check_against({"check_reltol": 0}, b) == ["committed check_reltol 0 is not a positive number"]


# ---------------------------------------------------------------------------------------------- vmin files

def test_missing_vmin_file_is_not_measured_yet(tmp_path):
    root = copy_tree(tmp_path)
    (root / "reports/results/vmin_kuls_wls_x1.json").unlink(missing_ok=True)
    e = cmp.read_vmin(root, "kuls_wls_x1")
    assert e == {"file": "reports/results/vmin_kuls_wls_x1.json", "measured": False}
    d = json.loads((root / cmp.RESULT).read_text())
    d["vmin"]["kuls_wls_x1"] = e
    write_json(root, d)
    report = cmp.render(d)
    row = next(ln for ln in report.splitlines() if ln.startswith("| kuls_wls_x1 | not"))
    assert row == ("| kuls_wls_x1 | not measured yet | not measured yet | not measured yet | "
                   "`reports/results/vmin_kuls_wls_x1.json` (missing) |")
    (root / cmp.REPORT).write_text(report)
    assert trace(root) == []


def test_vmin_file_committed_after_the_result_fails_figcheck_until_refreshed(tmp_path):
    """The result says "not measured yet" but the file now exists: figcheck fails; `--refresh-vmin` mends it."""
    root = copy_tree(tmp_path)
    d = json.loads((root / cmp.RESULT).read_text())
    v = json.loads((ROOT / "reports/results/vmin_kuls_tscwls_x1.json").read_text())
    for c in cmp.CELLS:
        d["vmin"][c] = {"file": f"reports/results/vmin_{c}.json", "measured": False}
        (root / d["vmin"][c]["file"]).write_text(json.dumps(v | {"cell": c}))
    write_json(root, d)
    (root / cmp.REPORT).write_text(cmp.render(d))
    fails = trace(root)
    assert sum("says not measured" in f for f in fails) == 2, fails
    assert cmp.main(["--refresh-vmin", "--root", str(root)]) == 0
    assert trace(root) == []
    assert "not measured yet" not in (root / cmp.REPORT).read_text()


def test_vmin_file_of_another_cell_is_an_error(tmp_path):
    root = copy_tree(tmp_path)
    src = ROOT / "tests/cases/pending/results/vmin_kuls_tscwls_x1.json"
    (root / "reports/results/vmin_kuls_wls_x1.json").write_text(src.read_text())
    with pytest.raises(cmp.CompareError, match="cell 'kuls_tscwls_x1'"):
        cmp.read_vmin(root, "kuls_wls_x1")
