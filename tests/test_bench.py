"""The bench's judge at its limits, its waveform arithmetic on known waveforms, the PEX wrapper/device checks,
and the live check: the paper's bench on the freshly extracted cell passes at mos_tt."""
from __future__ import annotations

from pathlib import Path
import json

import numpy as np
import pytest

from kuls.char import bench
from kuls.char.bench import BenchSetup, judge
from kuls.signoff import pex

from helpers import synthetic

ROOT = Path(__file__).resolve().parents[1]

CELL = "kuls_tscwls_x1"
VDD = 1.2


def good() -> dict:
    """Figures of a clean conversion (shape of analyse_tran's output)."""
    return {"vdd_v": VDD, "vddl_v": 0.4, "duty": 0.5, "x_at_a_high_v": VDD, "x_at_a_low_v": 0.0, "x_edges": 2,
            "delay_rise_s": 5e-9, "delay_fall_s": 20e-9}


def test_judge_accepts_clean():
    v = judge(good())
    assert v.ok and v.reasons == []


@pytest.mark.parametrize("duty,ok", [(0.449, False), (0.45, True), (0.5, True), (0.55, True), (0.551, False)])
def test_judge_duty_limits(duty, ok):
    f = good() | {"duty": duty}
    v = judge(f)
    assert v.ok is ok, v.reasons
    if not ok:
        assert any("duty" in r for r in v.reasons)


@pytest.mark.parametrize("key,value,ok", [
    ("x_at_a_high_v", 0.9 * VDD - 1e-3, False),   # high level just below VDD - 10 %
    ("x_at_a_high_v", 0.9 * VDD + 1e-3, True),
    ("x_at_a_low_v", 0.1 * VDD + 1e-3, False),    # low level just above VSS + 10 %
    ("x_at_a_low_v", 0.1 * VDD - 1e-3, True),
])
def test_judge_swing_limits(key, value, ok):
    v = judge(good() | {key: value})
    assert v.ok is ok, v.reasons
    if not ok:
        assert any("full swing" in r for r in v.reasons)


def test_judge_swing_after_static_hold():
    assert judge(good() | {"static_x_at_a_high_v": 0.9 * VDD + 1e-3, "static_x_at_a_low_v": 0.0}).ok
    assert not judge(good() | {"static_x_at_a_high_v": 0.9 * VDD - 1e-3}).ok
    assert not judge(good() | {"static_x_at_a_low_v": 0.1 * VDD + 1e-3}).ok


def test_judge_swing_scales_with_vdd():
    # at VDD 1.32 V (the worst PVT corner) 1.15 V is more than 10 % below the rail
    assert not judge(good() | {"vdd_v": 1.32, "x_at_a_high_v": 1.15}).ok
    assert judge(good() | {"vdd_v": 1.32, "x_at_a_high_v": 1.30}).ok


def test_judge_rejects_inverted_output():
    # an inverter-like output: full swing, 50 % duty, but X low while A is high
    v = judge(good() | {"x_at_a_high_v": 0.0, "x_at_a_low_v": VDD})
    assert not v.ok
    assert any("does not follow A" in r for r in v.reasons)


def test_judge_rejects_ringing_output_and_missing_edge():
    assert not judge(good() | {"x_edges": 4}).ok
    assert judge(good() | {"x_edges": 4}, edges=False).ok  # the paper's criterion alone
    assert not judge(good() | {"delay_fall_s": None}).ok
    assert not judge(good() | {"duty": None}).ok


def test_analyse_known_waveform():
    s = BenchSetup()
    w = synthetic(s, 5e-9, 20e-9, i_vdd=-1e-6, i_vddl=-2e-6)
    f = bench.analyse_tran(w, s)
    assert f["delay_rise_s"] == pytest.approx(5e-9, abs=0.02e-9)
    assert f["delay_fall_s"] == pytest.approx(20e-9, abs=0.02e-9)
    assert f["delay_s"] == pytest.approx(12.5e-9, abs=0.02e-9)
    assert f["duty"] == pytest.approx((0.5e-6 + 15e-9) / 1e-6, abs=1e-4)
    assert f["x_edges"] == 2
    assert f["x_at_a_high_v"] == pytest.approx(VDD) and f["x_at_a_low_v"] == pytest.approx(0.0)
    # constant 1 uA from VDD and 2 uA from VDDL over half a period each
    e = (1.2 * 1e-6 + 0.4 * 2e-6) * 0.5e-6
    assert f["energy_rise_j"] == pytest.approx(e, rel=1e-6)
    assert f["energy_j"] == pytest.approx(e, rel=1e-6)
    assert f["energy_vdd_j"] == pytest.approx(1.2 * 1e-6 * 0.5e-6, rel=1e-6)
    assert f["energy_vddl_j"] == pytest.approx(0.4 * 2e-6 * 0.5e-6, rel=1e-6)
    assert f["static_tran_a_high_w"] == pytest.approx(2.0e-6, rel=1e-6)
    assert abs(f["energy_dyn_j"]) < 1e-3 * e  # all of it is leakage here
    assert f["edp_js"] == pytest.approx(12.5e-9 * e, rel=1e-3)
    assert judge(f).ok


def test_analyse_stuck_output_fails():
    s = BenchSetup()
    w = synthetic(s, 5e-9, 20e-9, -1e-9, -1e-9)
    w["v(x)"] = np.full_like(w["time"], VDD)  # stuck high
    f = bench.analyse_tran(w, s)
    assert f["duty"] == pytest.approx(1.0)
    assert f["delay_s"] is None
    assert not judge(f).ok


# ---------------------------------------------------------------- PEX wrapper and device checks (text cases)

EXT = """* extracted
.SUBCKT kuls_tscwls_x1 X VDD A VSS VDDL
X$1 VINB A VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07
+ as=1e-13 ad=1e-13
X$2 VINB A VDDL VDDL sg13_lv_pmos w=5e-07 l=1.3e-07
Cext_1 A VSS 0.1f
Rext_1 A A.$1.Metal1 2.5
.ENDS kuls_tscwls_x1
"""
CDL = """.SUBCKT kuls_tscwls_x1 A X VDD VDDL VSS
MI1P VINB A VDDL VDDL sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MI1N VINB A VSS VSS sg13_lv_nmos w=300n l=0.13u ng=1 m=1
.ENDS
"""


def test_pex_wrapper_port_order():
    text, ext_ports = pex.wrap(EXT, CELL)
    assert ext_ports == ["X", "VDD", "A", "VSS", "VDDL"]
    assert ".SUBCKT kuls_tscwls_x1__pex X VDD A VSS VDDL" in text
    assert ".subckt kuls_tscwls_x1 A X VDD VDDL VSS" in text
    assert "Xpex X VDD A VSS VDDL kuls_tscwls_x1__pex" in text
    ports, body = pex.subckt(text, CELL)
    assert ports == ["A", "X", "VDD", "VDDL", "VSS"] and len(body) == 1


def test_pex_wrapper_missing_port_fails():
    with pytest.raises(pex.PexError, match="VDDL"):
        pex.wrap(EXT.replace(" VDDL\n", "\n", 1), CELL)


def test_pex_device_comparison():
    cdl = pex.mos_devices(pex.subckt(CDL, CELL)[1])
    ext = pex.mos_devices(pex.subckt(EXT, CELL)[1])
    assert pex.compare_devices(cdl, ext)["problems"] == []
    short = pex.compare_devices(cdl, ext[:1])  # the pmos lost
    assert short["problems"] and "sg13_lv_pmos" in short["problems"][0]
    narrow = pex.compare_devices(cdl, [dict(ext[0], w=2e-7), ext[1]])
    assert any("total W" in p for p in narrow["problems"])
    para = pex.parasitics(pex.subckt(EXT, CELL)[1])
    assert para["capacitors"] == 1 and para["resistors"] == 1
    assert para["c_total_per_net_fF"]["A"] == pytest.approx(0.1)


# ---------------------------------------------------------------- live: extract the cell, run the bench at tt

@pytest.fixture(scope="module")
def extracted(root: Path, tmp_path_factory) -> Path:
    """A fresh extraction of the built cell (never a stale netlist); fails if the GDS or CDL is missing."""
    out = tmp_path_factory.mktemp("pex")
    r = pex.extract(CELL, root / "build" / CELL / f"{CELL}.gds", root / "cells" / CELL / f"{CELL}.cdl", out)
    assert r["ok"] and r["lvs_combined"] == "match"
    return Path(r["netlist"])


def test_bench_extracted_tt_duty(extracted: Path, tmp_path: Path):
    r = bench.run_bench(extracted, CELL, BenchSetup(corner="mos_tt"), tmp_path / "tt", static=False)
    f = r["figures"]
    assert f["duty"] is not None and 0.45 <= f["duty"] <= 0.55, f
    v = judge(f)
    assert v.ok, v.reasons


def test_mc_seed_is_repeatable(extracted: Path, tmp_path: Path):
    """kuls.char.mc's fixed seeds: the same `.option seed` gives the same mismatch draw, another seed another."""
    from kuls.char import mc

    s = BenchSetup(corner="mos_tt_mismatch", periods=2, max_step_s=0.5e-9)
    a = mc.one_sample(extracted, CELL, s, 5, tmp_path / "a", static=False)
    b = mc.one_sample(extracted, CELL, s, 5, tmp_path / "b", static=False)
    c = mc.one_sample(extracted, CELL, s, 6, tmp_path / "c", static=False)
    assert a["delay_s"] is not None and a["delay_s"] == b["delay_s"] and a["draw"] == b["draw"]
    assert c["delay_s"] != a["delay_s"] and c["draw"] != a["draw"]


def test_parse_measures():
    from kuls.char import spice

    log = ("  Measurements for Transient Analysis\n"
           "Error: measure  bad  when(WHEN) : out of interval\n"
           " .meas tran bad when v(a)=5 rise=1 failed!\n"
           "tpd                 =  7.406035e-11 targ=  1.079060e-09 trig=  1.005000e-09\n"
           " meas tran late find v(x) at=9 failed!\n")
    m = spice.parse_measures(log, ["tpd", "bad", "late", "absent"])
    assert m == {"tpd": pytest.approx(7.406035e-11), "bad": None, "late": None, "absent": None}


# ---- CI's bench gate (make bench-check): the committed record against a fresh run, never written by CI

def _committed_tt():
    return json.loads((ROOT / "reports" / "results" / "bench_kuls_tscwls_x1_mos_tt.json").read_text())


@pytest.mark.parametrize("key", ["delay_s", "energy_j", "static_w", "duty"])
def test_bench_check_tolerance_edges(key):
    """A figure 0.09 % off passes, 0.11 % off fails, on each side."""
    c = _committed_tt()
    for factor, ok in ((1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)):
        f = json.loads(json.dumps(c))
        f["figures"][key] = c["figures"][key] * factor
        diffs = bench.check_against(c, f)
        assert (diffs == []) is ok, (key, factor, diffs)


def test_bench_check_catches_swapped_edges_and_setup():
    c = _committed_tt()
    f = json.loads(json.dumps(c))
    f["figures"]["delay_rise_s"], f["figures"]["delay_fall_s"] = c["figures"]["delay_fall_s"], c["figures"]["delay_rise_s"]
    assert any("delay_rise_s" in d for d in bench.check_against(c, f))
    g = json.loads(json.dumps(c))
    g["setup"]["cload_f"] = 2 * c["setup"]["cload_f"]
    assert any(d.startswith("setup") for d in bench.check_against(c, g))
    h = json.loads(json.dumps(c))
    h["judge"] = {"pass": False, "reasons": ["duty 0.44 outside 0.45..0.55"]}
    assert any(d.startswith("judge") for d in bench.check_against(c, h))
    # a rail level is compared in volts: 1 mV passes, 2 mV fails
    for dv, ok in ((0.0009, True), (0.0011, False)):
        k = json.loads(json.dumps(c))
        k["figures"]["x_at_a_low_v"] = c["figures"]["x_at_a_low_v"] + dv
        assert (bench.check_against(c, k) == []) is ok


def test_ci_fails_when_a_step_writes_a_committed_file(monkeypatch):
    from kuls.flow import ci
    calls = iter([[], [" M reports/results/bench_kuls_tscwls_x1_mos_tt.json"]])
    monkeypatch.setattr(ci, "tracked_changes", lambda: next(calls))
    monkeypatch.setattr(ci, "STEPS", [])
    monkeypatch.setattr(ci, "pending_list", lambda: ("PENDING: test", True))
    assert ci.main(["--cores", "1"]) == 1
    calls2 = iter([[" M x"], [" M x"]])       # changed before the run: not the run's doing
    monkeypatch.setattr(ci, "tracked_changes", lambda: next(calls2))
    assert ci.main(["--cores", "1"]) == 0
