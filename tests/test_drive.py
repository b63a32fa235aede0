"""The drive figure of kuls_tscwls_x2 (kuls/char/drive.py): what the committed record says, read independently,
and the CI comparison's limits on each side."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from kuls.char import drive

ROOT = Path(__file__).resolve().parents[1]
REC = ROOT / "reports" / "results" / "drive_kuls_tscwls_x2.json"


def test_record_is_the_x2_into_twice_the_load_over_the_x1():
    r = json.loads(REC.read_text())
    assert r["schema"] == "kuls.drive/1" and r["cell"] == "kuls_tscwls_x2" and r["reference"] == "kuls_tscwls_x1"
    x2, x1 = r["runs"]["kuls_tscwls_x2"], r["runs"]["kuls_tscwls_x1"]
    # loads: x2 into 200 fF, x1 into 100 fF (a swapped pair would make the ratio meaningless)
    assert x2["cload_f"] == pytest.approx(200e-15) and x1["cload_f"] == pytest.approx(100e-15)
    # the ratio is x2's delay over x1's (not inverted), each delay the mean of its two edges
    assert r["ratio"] == pytest.approx(x2["delay_s"] / x1["delay_s"], rel=1e-12)
    for run in (x2, x1):
        assert run["delay_s"] == pytest.approx((run["delay_rise_s"] + run["delay_fall_s"]) / 2, rel=1e-9)
        assert run["judge_pass"] and 0.45 <= run["duty"] <= 0.55
    # x1's delay is the committed bench figure of x1 at the same point (same netlist, deck and load)
    b = json.loads((ROOT / "reports" / "results" / "bench_kuls_tscwls_x1_mos_tt.json").read_text())
    assert b["setup"]["cload_f"] == x1["cload_f"] and b["setup"]["vddl"] == r["vddl_v"]
    assert x1["delay_s"] == pytest.approx(b["figures"]["delay_s"], rel=1e-3)


@pytest.mark.parametrize("factor,ok", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)])
def test_check_tolerance_edges(factor, ok):
    c = json.loads(REC.read_text())
    f = json.loads(REC.read_text())
    f["runs"]["kuls_tscwls_x2"]["delay_s"] *= factor
    f["ratio"] = f["runs"]["kuls_tscwls_x2"]["delay_s"] / f["runs"]["kuls_tscwls_x1"]["delay_s"]
    assert (drive.compare(c, f) == []) is ok


def test_check_catches_a_changed_load_and_reference():
    c = json.loads(REC.read_text())
    f = json.loads(REC.read_text())
    f["runs"]["kuls_tscwls_x2"]["cload_f"] = 100e-15
    assert any("cload_f" in d for d in drive.compare(c, f))
    g = json.loads(REC.read_text())
    g["reference"] = "kuls_tscwls_x2"
    assert any(d.startswith("reference") for d in drive.compare(c, g))


@pytest.mark.parametrize("cell,ok", [("kuls_tscwls_x2", ("kuls_tscwls_x1", 2)), ("kuls_tscwls_x4", ("kuls_tscwls_x1", 4)),
                                     ("kuls_tscwls_x1", None), ("tscwls_x2", None)])
def test_drive_of(cell, ok):
    if ok is None:
        with pytest.raises(ValueError):
            drive.drive_of(cell)
    else:
        assert drive.drive_of(cell) == ok
