"""Pin access: gate cases just either side of each limit (tests/cases/pinaccess/*.lef), OpenROAD's pin access
as second opinion on the one/two cases, the stand-in cell, and the committed LEF of each cell. The comparison
with OpenROAD is a gate: the script run with a rule 5 nm off the kit's (a damaged script) finds one access point
more, or one fewer, than OpenROAD on the case at that rule's limit, and the check fails either way; with the
kit's rules they agree and it passes."""
from __future__ import annotations

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

from kuls.signoff import pinaccess
from kuls.views import lef as lefw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/pinaccess"
CELLS = ["kuls_tscwls_x1"]


def test_rules_are_the_kits():
    R = pinaccess.rules()
    assert R == {"V1_a": 190, "V1_b": 220, "V1_c": 10, "V1_c1": 50, "Mn_a": 200, "Mn_b": 210, "Mn_c": 5,
                 "M2_c1": 50}


@pytest.mark.parametrize("case,count,ok", [
    ("pa_one", 1, False),          # exactly one access point: fails
    ("pa_two", 2, True),           # two: passes
    ("pa_one_short", 1, False),    # second enclosure 0.005 short
    ("pa_m2_0p205", 1, False),     # Metal2 landing 0.205 from OBS Metal2 (Mn_b 0.21)
    ("pa_m2_0p210", 2, True),      # exactly Mn_b
    ("pa_v1_0p215", 1, False),     # Via1 0.215 from an OBS Via1 (V1_b 0.22)
    ("pa_v1_0p220", 2, True),      # exactly V1_b
])
def test_gate_cases(case, count, ok, tmp_path):
    text = (CASES / f"{case}.lef").read_text()
    res = pinaccess.analyse(text, case, sweep=False)
    assert res["pins"]["A"]["count"] == count
    assert res["pass"] is ok
    out = tmp_path / "pa.json"
    rc = subprocess.call([sys.executable, "-m", "kuls.signoff.pinaccess", "--lef", str(CASES / f"{case}.lef"),
                          "--cell", case, "--json", str(out), "--no-sweep"], cwd=ROOT, stdout=subprocess.DEVNULL)
    assert rc == (0 if ok else 1)
    assert json.loads(out.read_text())["pins"]["A"]["count"] == count


@pytest.mark.parametrize("case,count", [("pa_one", 1), ("pa_two", 2), ("pa_m2_0p205", 1), ("pa_v1_0p215", 1)])
def test_openroad_agrees_on_gate_cases(case, count, tmp_path):
    c = pinaccess.Cell((CASES / f"{case}.lef").read_text(), case)
    res = pinaccess.openroad_check(CASES / f"{case}.lef", case, ["A"], c.w, c.h, tmp_path, orfs=False)
    assert res["ran"], res
    fr = res["configs"]["frame"]
    assert "error" not in fr, fr
    ours = pinaccess.analyse((CASES / f"{case}.lef").read_text(), case, sweep=False)["pins"]["A"]["points_um"]
    assert len(fr["A"]["on_frame_grid"]) == count
    assert fr["A"]["on_frame_grid"] == sorted(ours)


def test_standin_cell(tmp_path):
    spec = importlib.util.spec_from_file_location("lef_standin", ROOT / "tests/cases/lef_standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    gds = mod.write(tmp_path / "s.gds")
    text = lefw.generate(gds, "kuls_tscwls_x1")
    res = pinaccess.analyse(text, "kuls_tscwls_x1", sweep=True)
    assert res["pins"]["A"]["points_um"] == [[0.48, 1.26], [0.96, 1.26], [1.44, 1.26]]
    assert res["pins"]["X"]["count"] == 6 and res["pins"]["X"]["m2_tracks"] == 1
    assert set(res["pins"]) == {"A", "X"} and res["pass"]
    # on the ORFS grid (Metal2 pitch 0.42) a 0.24 um wide vertical bar misses every track at some phases
    assert res["pins"]["X"]["orfs_grid_any_phase"]["min"] == 0


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_has_pin_access(cell):
    lef = ROOT / "cells" / cell / f"{cell}.lef"
    assert lef.exists(), f"{lef} missing: run `make lef`"
    res = pinaccess.analyse(lef.read_text(), cell, sweep=False)
    assert set(res["pins"]) == {"A", "X"}
    for p, e in res["pins"].items():
        assert e["count"] >= 2, (p, e)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_openroad_agrees(cell, tmp_path):
    # the frame-grid run of `make pinaccess` (without the 56 ORFS-grid placements): the same on-grid points
    res = pinaccess.run(ROOT / "cells" / cell / f"{cell}.lef", cell, sweep=False, openroad=True, workdir=tmp_path,
                        orfs=False)
    for p, e in res["pins"].items():
        assert e["openroad_agrees_on_grid_points"] is True, (p, e)
    assert res["pass"]


# (case, rule, value the damaged script uses, script's count, OpenROAD's count): each rule 5 nm past the kit's
# value on the case that sits at it; need=1 so that only the disagreement can fail the check
DISAGREE = [
    ("pa_m2_0p205", "Mn_b", 205, 2, 1),   # script too lax on Metal2 spacing: one point more than OpenROAD
    ("pa_m2_0p210", "Mn_b", 215, 1, 2),   # script too strict: one point fewer
    ("pa_v1_0p215", "V1_b", 215, 2, 1),   # Via1 spacing too lax
    ("pa_v1_0p220", "V1_b", 225, 1, 2),   # Via1 spacing too strict
]


@pytest.mark.parametrize("case,rule,value,ours,theirs", DISAGREE)
def test_openroad_disagreement_fails(case, rule, value, ours, theirs, tmp_path):
    lef = CASES / f"{case}.lef"
    good = pinaccess.run(lef, case, need=1, sweep=False, openroad=True, workdir=tmp_path / "good", orfs=False)
    e = good["pins"]["A"]
    assert e["openroad_agrees_on_grid_points"] is True and good["pass"] is True, e
    R = dict(pinaccess.rules(), **{rule: value})
    bad = pinaccess.run(lef, case, need=1, sweep=False, openroad=True, workdir=tmp_path / "bad", R=R, orfs=False)
    e = bad["pins"]["A"]
    assert (e["count"], e["openroad_frame_grid_on_grid"]) == (ours, theirs), e
    assert e["openroad_agrees_on_grid_points"] is False and e["pass"] is False and bad["pass"] is False
    assert len(e["only_script_um"]) == max(0, ours - theirs) and len(e["only_openroad_um"]) == max(0, theirs - ours)
    assert any("disagree" in ln for ln in pinaccess.report_lines(bad))


def test_judge_openroad_each_way():
    # the judgement alone: same points pass; a point only one side has fails, whichever side; too few fails;
    # OpenROAD not run, or without the pin, fails
    def res(points):
        return {"cell": "c", "need": 2, "pass": True,
                "pins": {"A": {"count": len(points), "m2_tracks": 1, "points_um": points, "pass": True}}}

    def orr(points):
        return {"ran": True, "configs": {"frame": {"A": {"all": len(points) + 3, "on_frame_grid": points}}}}

    two = [[0.48, 1.26], [0.96, 1.26]]
    r = res(two)
    pinaccess.judge_openroad(r, orr(sorted(two, reverse=True)), ["A"], 2)
    assert r["pass"] and r["pins"]["A"]["openroad_agrees_on_grid_points"]
    for mine, theirs in ((two, two[:1]), (two[:1], two), (two, [[0.48, 1.26], [1.44, 1.26]]),
                         (two + [[1.44, 1.26]], two), (two, two + [[1.44, 1.26]])):
        r = res(mine)
        pinaccess.judge_openroad(r, orr(theirs), ["A"], 1)
        assert not r["pass"] and not r["pins"]["A"]["pass"], (mine, theirs)
    r = res(two)
    pinaccess.judge_openroad(r, orr(two[:1]), ["A"], 1)  # 1 vs 2: fails on the difference even at need=1
    assert not r["pass"]
    for bad in ({"ran": False, "why": "openroad not on PATH"}, {"ran": True, "configs": {"frame": {"error": "x"}}},
                {"ran": True, "configs": {"frame": {}}}):
        r = res(two)
        pinaccess.judge_openroad(r, bad, ["A"], 2)
        assert not r["pass"], bad


@pytest.mark.parametrize("case,rc", [("pa_two", 0), ("pa_one", 1)])
def test_cli_with_openroad(case, rc, tmp_path):
    # the command `make pinaccess` runs (without the ORFS sweep): exit code and the printed agreement
    out = tmp_path / "pa.json"
    p = subprocess.run([sys.executable, "-m", "kuls.signoff.pinaccess", "--lef", str(CASES / f"{case}.lef"),
                        "--cell", case, "--json", str(out), "--no-sweep", "--openroad"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == rc, p.stdout + p.stderr
    assert "same points: True" in p.stdout
