"""Lowest converting VDDL (kuls.char.vmin), the Monte Carlo (kuls.char.mc), their CI gates and the committed
bench copy. The simulator is replaced by a function of the bench setup everywhere except one short Monte Carlo
sample (two ngspice runs) that proves both decks of a sample draw the same device instances."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from kuls.char import bench, mc, vmin
from kuls.flow import ci

CELL = "kuls_tscwls_x1"
RES = vmin.RESOLUTION_V


def figures(s: bench.BenchSetup, ok: bool) -> dict:
    """Bench figures of a clean conversion (ok) or of an output stuck low, at the setup's VDD."""
    if ok:
        return {"vdd_v": s.vdd, "vddl_v": s.vddl, "duty": 0.5, "x_at_a_high_v": s.vdd, "x_at_a_low_v": 0.0,
                "x_edges": 2, "delay_rise_s": 5e-9, "delay_fall_s": 7e-9, "delay_s": 6e-9}
    return {"vdd_v": s.vdd, "vddl_v": s.vddl, "duty": 0.0, "x_at_a_high_v": 0.0, "x_at_a_low_v": 0.0,
            "x_edges": 0, "delay_rise_s": None, "delay_fall_s": None, "delay_s": None}


def synthetic(converts):
    """A run_point replacement: converts(corner, applied VDDL) -> bool decides the figures."""
    calls = []

    def run_point(netlist, cell, s, run_dir):
        calls.append((s.corner, s.vddl))
        return figures(s, converts(s.corner, s.vddl))
    run_point.calls = calls
    return run_point


def run_vmin(tmp_path: Path, monkeypatch, converts, *extra: str) -> tuple[int, dict, dict]:
    monkeypatch.setattr(vmin, "run_point", synthetic(converts))
    net = tmp_path / "x.spice"
    net.write_text("* never simulated\n")
    rc = vmin.main(["--cell", CELL, "--netlist", str(net), "--kind", "pex", "--jobs", "2",
                    "--build", str(tmp_path / "build"), "--report", str(tmp_path / "rep"), *extra])
    full = json.loads((tmp_path / "build" / "results" / f"vmin_{CELL}.json").read_text())
    summ = json.loads((tmp_path / "rep" / f"vmin_{CELL}.json").read_text())
    return rc, full, summ


# ---------------------------------------------------------------- vmin: bisection and spot check

BOUNDS = {"mos_tt": 0.2731, "mos_ss": 0.3419, "mos_sf": 0.9 * 0.4012}  # applied volts where conversion starts


def test_bisection_finds_boundary(tmp_path, monkeypatch):
    rc, full, summ = run_vmin(tmp_path, monkeypatch, lambda corner, v: v >= BOUNDS[corner] - 1e-12)
    assert rc == 0
    assert set(summ) == set(vmin.SUMMARY_KEYS) and summ["schema"] == "kuls.vmin/2"
    assert summ["resolution_v"] == RES and summ["netlist_kind"] == "pex"
    assert list(summ["cases"]) == list(vmin.CASES)
    for name, c in summ["cases"].items():
        case = vmin.CASES[name]
        assert set(c) == set(vmin.CASE_KEYS)
        nominal_bound = BOUNDS[case.corner] / case.vddl_factor
        fig = c["lowest_vddl_nominal_v"]
        assert 0 <= fig - nominal_bound < RES + 1e-9, (name, fig, nominal_bound)
        assert fig - RES < nominal_bound  # the step below fails
        assert c["lowest_vddl_applied_v"] == pytest.approx(fig * case.vddl_factor)
        assert c["spot_check_pass"] is True and all(p["pass"] for p in c["spot_points"])
        grid = [p["vddl_nominal_v"] for p in c["spot_points"]]
        assert grid[-1] == vmin.HI_V and all(round(v * 1000) % 25 == 0 for v in grid) and min(grid) > fig
        assert full["cases"][name]["bisection_runs"] <= 2 + 7  # by count: both ends + ceil(log2(100))
        assert c["runs"] == len(full["cases"][name]["points"])
    assert summ["cases"]["tt_27C"]["lowest_vddl_nominal_v"] == 0.275
    assert summ["cases"]["sf_m25C_vddl-10pc_vdd+10pc"]["lowest_vddl_nominal_v"] == 0.405


@pytest.mark.parametrize("bound,expected", [(0.275, 0.275), (0.2751, 0.28), (0.2749, 0.275)])
def test_bisection_at_grid_point(bound, expected):
    r = vmin.find_vmin(lambda v: {"pass": v >= bound - 1e-12, "reasons": []})
    assert r["lowest_vddl_nominal_v"] == expected and r["spot_check_pass"]


def test_spot_failure_moves_figure_up():
    # converts from 0.2731 V except in a window 0.39..0.41 V the bisection's points do not touch
    def ev(v):
        ok = v >= 0.2731 and not 0.39 <= v <= 0.41
        return {"pass": ok, "reasons": [] if ok else [f"window at {v}"]}
    r = vmin.find_vmin(ev)
    assert r["bisection_vddl_nominal_v"] == 0.275
    assert r["lowest_vddl_nominal_v"] == 0.415  # lowest point above which everything converts, 5 mV steps
    assert r["refined"] and not r["spot_check_pass"]
    bad = [p for p in r["spot_points"] if not p["pass"]]
    assert [p["vddl_nominal_v"] for p in bad] == [0.4] and bad[0]["reasons"] == ["window at 0.4"]
    assert "0.4" in r["note"]
    simulated = {p["vddl_nominal_v"]: p["pass"] for p in r["points"]}
    assert simulated[0.41] is False and simulated[0.415] is True
    assert all(ok for v, ok in simulated.items() if v >= 0.415)


def test_spot_failure_reported_in_summary(tmp_path, monkeypatch):
    rc, _, summ = run_vmin(tmp_path, monkeypatch, lambda corner, v: v >= 0.2731 and not 0.39 <= v <= 0.41,
                           "--cases", "tt_27C")
    c = summ["cases"]["tt_27C"]
    assert rc == 0 and c["lowest_vddl_nominal_v"] == 0.415 and c["spot_check_pass"] is False
    assert [p["vddl_nominal_v"] for p in c["spot_points"] if not p["pass"]] == [0.4]
    assert any("duty" in r for p in c["spot_points"] if not p["pass"] for r in p["reasons"])


def test_converts_at_bottom_of_range():
    r = vmin.find_vmin(lambda v: {"pass": True, "reasons": []})
    assert r["lowest_vddl_nominal_v"] == vmin.LO_V and r["spot_check_pass"]
    assert [p["vddl_nominal_v"] for p in r["spot_points"]] == [round(0.125 + 0.025 * i, 3) for i in range(20)]
    assert r["runs"] == 21 and "bottom" in r["note"]


def test_never_converts(tmp_path, monkeypatch):
    rc, _, summ = run_vmin(tmp_path, monkeypatch, lambda corner, v: False, "--cases", "ss_27C")
    c = summ["cases"]["ss_27C"]
    assert c["lowest_vddl_nominal_v"] is None and c["lowest_vddl_applied_v"] is None
    assert c["spot_check_pass"] is False and c["runs"] == 1
    assert c["spot_points"][0]["vddl_nominal_v"] == vmin.HI_V and not c["spot_points"][0]["pass"]


def test_find_vmin_rejects_off_grid_range():
    with pytest.raises(ValueError):
        vmin.find_vmin(lambda v: {"pass": True}, resolution=0.003)


# ---------------------------------------------------------------- vmin-check

def _summary(figs: dict) -> dict:
    return {"schema": "kuls.vmin/2", "cell": CELL, "netlist_kind": "pex", "resolution_v": RES,
            "cases": {n: {"lowest_vddl_nominal_v": v} for n, v in figs.items()}}


@pytest.mark.parametrize("offset_mv,ok", [(5.0, True), (-5.0, True), (6.0, False), (-6.0, False), (0.0, True)])
def test_vmin_check_resolution_limit(offset_mv, ok):
    fresh = _summary({"tt_27C": 0.275, "ss_27C": 0.345})
    committed = _summary({"tt_27C": round(0.275 + offset_mv / 1000, 6), "ss_27C": 0.345})
    why = vmin.compare(committed, fresh)
    assert (why == []) is ok, why
    if not ok:
        assert "tt_27C" in why[0]


@pytest.mark.parametrize("change", ["null_committed", "null_fresh", "kind", "resolution", "missing_case"])
def test_vmin_check_other_differences(change):
    fresh = _summary({"tt_27C": 0.275, "ss_27C": 0.345})
    committed = json.loads(json.dumps(fresh))
    if change == "null_committed":
        committed["cases"]["ss_27C"]["lowest_vddl_nominal_v"] = None
    elif change == "null_fresh":
        fresh["cases"]["ss_27C"]["lowest_vddl_nominal_v"] = None
    elif change == "kind":
        committed["netlist_kind"] = "schematic"
    elif change == "resolution":
        committed["resolution_v"] = 0.01
    else:
        del committed["cases"]["ss_27C"]
    assert vmin.compare(committed, fresh)
    assert vmin.compare(fresh, fresh) == []


@pytest.mark.parametrize("offset,rc", [(0.005, 0), (0.006, 1)])
def test_vmin_check_cli(tmp_path, monkeypatch, offset, rc):
    """`make vmin-check`'s command: a fresh run against a committed file, exit code by the resolution limit."""
    committed = _summary({"tt_27C": round(0.275 + offset, 6)})
    path = tmp_path / "committed.json"
    path.write_text(json.dumps(committed))
    got, _, summ = run_vmin(tmp_path, monkeypatch, lambda corner, v: v >= 0.2731, "--cases", "tt_27C",
                            "--check", str(path))
    assert summ["cases"]["tt_27C"]["lowest_vddl_nominal_v"] == 0.275
    assert got == rc


def test_vmin_check_without_committed_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(vmin, "run_point", synthetic(lambda c, v: True))
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    assert vmin.main(["--netlist", str(net), "--build", str(tmp_path), "--check", str(tmp_path / "none.json")]) == 1


# ---------------------------------------------------------------- Monte Carlo statistics and the mc-ci gate

def test_percentiles_on_fixed_list():
    xs = [float(i) for i in (7, 3, 20, 1, 15, 9, 12, 18, 2, 5, 11, 4, 19, 6, 14, 8, 17, 10, 16, 13)]  # 1..20
    st = mc.static_stats(xs)
    assert st == {"max": 20.0, "p95": pytest.approx(19.05), "median": pytest.approx(10.5)}
    assert mc.percentile([5.0, 1.0, 3.0], 50) == 3.0
    assert mc.percentile([5.0, 1.0, 3.0], 95) == pytest.approx(4.8)
    assert mc.percentile([2.5], 95) == 2.5 and mc.percentile([], 50) is None
    import numpy as np
    assert st["p95"] == pytest.approx(float(np.percentile(xs, 95)))
    d = mc.delay_stats([1e-9, 2e-9, 3e-9, 4e-9])
    assert d["n"] == 4 and d["mean"] == pytest.approx(2.5e-9) and d["median"] == pytest.approx(2.5e-9)
    assert d["sigma"] == pytest.approx(1.2909944e-9) and d["min"] == 1e-9 and d["max"] == 4e-9


def sample(seed: int, ok: bool = True, static_w: float = 1e-9) -> dict:
    return {"seed": seed, "pass": ok, "reasons": [] if ok else ["duty 0.3000 outside [0.45, 0.55]"],
            "delay_s": 10e-9 + seed * 1e-10 if ok else None, "static_w": static_w, "runtime_s": {"tran": 1.0}}


def test_summary_statistics_and_schema():
    recs = [sample(s, static_w=s * 1e-10) for s in range(1, 20)] + [sample(20, ok=False, static_w=5e-9)]
    summ = mc.summarise(CELL, "tt_0p30", 1, recs)
    assert tuple(summ) == mc.SUMMARY_KEYS and summ["schema"] == "kuls.mc/2"
    assert summ["runs"] == 20 and summ["converted"] == 19 and summ["fail_seeds"] == [20]
    # static power over every sample (the failing one too), delay over the converting ones
    assert summ["static_w"]["max"] == 5e-9
    assert summ["static_w"]["median"] == pytest.approx(10.5e-10)
    assert summ["delay_s"]["n"] == 19 and summ["delay_s"]["max"] == pytest.approx(10e-9 + 19e-10)


def run_gate(tmp_path, monkeypatch, failing: set[int], runs: int = 20, crash: set[int] = frozenset()) -> int:
    def one_sample(netlist, cell, s, seed, run_dir, static=True):
        if seed in crash:
            return {"seed": seed, "pass": False, "reasons": ["simulation failed: x"], "runtime_s": {}}
        return sample(seed, ok=seed not in failing)
    monkeypatch.setattr(mc, "one_sample", one_sample)
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    return mc.main(["--netlist", str(net), "--case", "tt_0p30", "--runs", str(runs), "--seed", "1",
                    "--jobs", "2", "--build", str(tmp_path / "b"), "--gate"])


def test_mc_ci_gate_passes_20_of_20(tmp_path, monkeypatch, capsys):
    assert run_gate(tmp_path, monkeypatch, set()) == 0
    out = capsys.readouterr().out
    assert "mc-ci kuls_tscwls_x1 tt_0p30: PASS" in out
    assert out.count("/20 samples, ") == 2 and "10/20 samples" in out  # progress lines at 10 and 20
    full = json.loads((tmp_path / "b" / "results" / f"mc_{CELL}_tt_0p30_gate.json").read_text())
    assert [r["seed"] for r in full["samples"]] == list(range(1, 21))


def test_mc_ci_gate_fails_19_of_20(tmp_path, monkeypatch, capsys):
    assert run_gate(tmp_path, monkeypatch, {7}) == 1
    out = capsys.readouterr().out
    assert "seeds [7]" in out and "seed 7: duty" in out


def test_mc_ci_gate_fails_on_simulation_error(tmp_path, monkeypatch):
    assert run_gate(tmp_path, monkeypatch, set(), crash={20}) == 1


def test_mc_gate_counts():
    full = mc.summarise(CELL, "tt_0p30", 1, [sample(s) for s in range(1, 21)])
    assert mc.gate(full, 20) == []
    assert mc.gate(full, 21)  # fewer samples than asked
    assert mc.gate(mc.summarise(CELL, "tt_0p30", 1, []), 0)  # nothing ran: no vacuous pass


def test_mc_report_written(tmp_path, monkeypatch):
    monkeypatch.setattr(mc, "one_sample", lambda n, c, s, seed, d, static=True: sample(seed))
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    assert mc.main(["--netlist", str(net), "--case", "sf_0p35", "--runs", "3", "--seed", "40",
                    "--build", str(tmp_path / "b"), "--report", str(tmp_path / "rep")]) == 0
    summ = json.loads((tmp_path / "rep" / f"mc_{CELL}_sf_0p35.json").read_text())
    assert tuple(summ) == mc.SUMMARY_KEYS and summ["runs"] == 3 and summ["seed"] == 40
    assert mc.CASES["sf_0p35"].setup().vddl == pytest.approx(0.315)
    assert mc.CASES["sf_0p35"].setup().vdd == 1.32 and mc.CASES["sf_0p35"].corner == "mos_sf_mismatch"
    assert mc.CASES["tt_0p30"].runs == 200 and mc.CASES["sf_0p35"].runs == 50


SHOW_LOG = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xmb2n.nsg13_lv n.xdut.xmb2p.nsg13_lv
      model xdut.xmb2n:sg13g2_lv_ xdut.xmb2p:sg13g2_lv_
     delvto            0.00269521             0.0121887
     factuo              0.979393               1.00445
          w           7.42119e-07           9.98757e-07
          l           1.33018e-07           1.28542e-07
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xmi1p.nsg13_lv
      model xdut.xmi1p:sg13g2_lv_
     delvto           -0.00124532
     factuo              0.999299
          w           2.99725e-06
          l           1.30574e-07
Note: Simulation executed from .control section
"""


def test_parse_draw():
    d = mc.parse_draw(SHOW_LOG)
    assert d == [("n.xdut.xmb2n.nsg13_lv", "0.00269521", "0.979393", "7.42119e-07", "1.33018e-07"),
                 ("n.xdut.xmb2p.nsg13_lv", "0.0121887", "1.00445", "9.98757e-07", "1.28542e-07"),
                 ("n.xdut.xmi1p.nsg13_lv", "-0.00124532", "0.999299", "2.99725e-06", "1.30574e-07")]
    assert mc.parse_draw(SHOW_LOG.replace("0.999299", "0.999298")) != d
    assert mc.parse_draw("no show output\n") == []


def test_one_sample_same_draw_in_both_decks(root, tmp_path):
    """Real ngspice, two short runs: one sample's transient and static decks draw the same devices (checked
    inside one_sample from the printed delvto/factuo/w/l), and the mismatch models are active."""
    s = mc.CASES["tt_0p30"].setup()
    s.periods, s.hold_s, s.max_step_s = 2, 2e-4, 0.5e-9
    netlist = root / "cells" / CELL / f"{CELL}.spice"
    n_dev = sum(1 for ln in netlist.read_text().splitlines() if ln.startswith("x"))   # Hdl21's device instances
    r = mc.one_sample(netlist, CELL, s, 5, tmp_path / "s5")
    assert r["devices"] == n_dev and len(r["draw"]) == 12
    assert not any("draw" in w or "simulation failed" in w for w in r["reasons"]), r["reasons"]
    assert set(r["runtime_s"]) == {"tran", "static"} and r["static_w"] is not None
    tran = mc.parse_draw((tmp_path / "s5" / "tran" / "ngspice.out").read_text())
    static = mc.parse_draw((tmp_path / "s5" / "static" / "ngspice.out").read_text())
    assert tran == static and len({d[1] for d in tran}) == n_dev  # a different delvto draw per device


# ---------------------------------------------------------------- committed bench copy and the CI steps

def test_bench_report_copy():
    r = {"schema": "kuls.bench/1", "cell": CELL, "corner": "mos_tt", "netlist": "build/x.pex.spice",
         "figures": {"delay_s": 1e-8, "wave": list(range(100))}, "judge": {"pass": True, "reasons": []},
         "setup": {"vdd": 1.2}, "runtime_s": {"tran": 1.0}}
    c = bench.report_copy(r)
    assert c["schema"] == "kuls.bench/1" and c["figures"] == {"delay_s": 1e-8} and c["judge"]["pass"]


def test_bench_report_refuses_schematic(root, tmp_path):
    rc = bench.main(["--netlist", str(root / "cells" / CELL / f"{CELL}.spice"), "--kind", "schematic",
                     "--report", str(tmp_path), "--build", str(tmp_path)])
    assert rc == 2 and not list(tmp_path.glob("bench_*.json"))


def test_ci_steps_hold_the_gates():
    names = [t for t, _ in ci.STEPS]
    i = names.index("bench-check")
    assert names[i + 1:i + 4] == ["drive-check", "mc-ci", "vmin-check"]
    assert names[:i + 1] == ["netlist-check", "cells", "drc", "drc-mixed", "lvs", "lvs-magic", "pex", "capcheck",
                             "bench-check"]
    assert names[i + 4:] == ["lefcheck", "viewcheck", "indep", "indep-bench", "compare-check", "pinaccess",
                               "figcheck", "xor", "block", "pytest", "cases"]


# ---------------------------------------------------------------- vmin-check's quick gate (--verify)

@pytest.mark.parametrize("true_mv,ok", [(275, True), (280, True), (270, True), (285, False), (265, False)])
def test_vmin_verify_pins_the_figure_to_one_step(tmp_path, monkeypatch, true_mv, ok):
    """Committed 0.275 V; the cell's true threshold moved to true_mv: within one 5 mV step passes, two fails on
    each side (the tolerance of the full re-run, `compare`)."""
    path = tmp_path / "committed.json"
    path.write_text(json.dumps(_summary({"tt_27C": 0.275})))
    monkeypatch.setattr(vmin, "run_point", synthetic(lambda corner, v: v >= true_mv / 1000 - 1e-9))
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    rc = vmin.main(["--cell", CELL, "--netlist", str(net), "--kind", "pex", "--jobs", "2", "--cases", "tt_27C",
                    "--build", str(tmp_path), "--verify", str(path)])
    assert rc == (0 if ok else 1)


def test_vmin_verify_catches_a_window_and_a_null_figure(tmp_path, monkeypatch):
    """A failure at one spot point above the figure (a conversion window) fails the gate; a committed null (no
    conversion at the top) passes only while the top still fails."""
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    path = tmp_path / "committed.json"
    path.write_text(json.dumps(_summary({"tt_27C": 0.275})))
    monkeypatch.setattr(vmin, "run_point", synthetic(lambda corner, v: v >= 0.275 - 1e-9 and abs(v - 0.45) > 1e-6))
    args = ["--cell", CELL, "--netlist", str(net), "--kind", "pex", "--jobs", "2", "--cases", "tt_27C",
            "--build", str(tmp_path)]
    assert vmin.main(args + ["--verify", str(path)]) == 1
    path.write_text(json.dumps(_summary({"tt_27C": None})))
    monkeypatch.setattr(vmin, "run_point", synthetic(lambda corner, v: False))
    assert vmin.main(args + ["--verify", str(path)]) == 0
    monkeypatch.setattr(vmin, "run_point", synthetic(lambda corner, v: True))
    assert vmin.main(args + ["--verify", str(path)]) == 1


def test_vmin_verify_runs_no_bisection(tmp_path, monkeypatch):
    """F + 5 mV, F - 10 mV and the spot grid above F + 5 mV (every 25 mV, and 0.6 V): nothing else."""
    path = tmp_path / "committed.json"
    path.write_text(json.dumps(_summary({"tt_27C": 0.275})))
    rp = synthetic(lambda corner, v: v >= 0.275 - 1e-9)
    monkeypatch.setattr(vmin, "run_point", rp)
    net = tmp_path / "x.spice"
    net.write_text("*\n")
    assert vmin.main(["--cell", CELL, "--netlist", str(net), "--kind", "pex", "--jobs", "2", "--cases", "tt_27C",
                      "--build", str(tmp_path), "--verify", str(path)]) == 0
    got = sorted(round(v, 4) for _, v in rp.calls)
    assert got == [0.265, 0.28] + [round(0.3 + 0.025 * k, 4) for k in range(13)]
