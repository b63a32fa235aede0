"""The VOB -> MC5 feedback cut (kuls.layout.damage.cut_feedback) on TSCWLS x1 and x2: LVS fails every cut; the
paper's bench on the cut copy's extraction, with MC5's cut gate at each level it can sit at.

What the brief asks of this damage, and how far it holds (README, "The feedback cut"): LVS fails every cut; the
duty-cycle test fails only while the cut gate sits high (MC5 off). With it low MC5 is always on, the mirror is
the uncontrolled Wilson mirror, and the cell converts -- duty in range -- at a static power thousands of times
the intact cell's; the static-power target (static-tt, docs/targets.yaml) stands in for the duty test there.
Any level a cut gate can sit at, floating included, fails the one or the other.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from kuls.char import bench
from kuls.char.bench import BenchSetup, judge
from kuls.signoff import pex

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"


FEEDBACK_CELLS = ("kuls_tscwls_x1", "kuls_tscwls_x2")
# the paper's bench at mos_tt, VDDL 0.4 V (the static-tt target's conditions); two periods, the last one judged
FB_SETUP = BenchSetup(corner="mos_tt", periods=2)


def _mc5_gate(netlist: Path, cell: str = CELL) -> tuple[str, set[str]]:
    """(MC5's gate net, the other devices' gate nets) of an extracted netlist, found by topology: MC3 is the
    diode-connected pmos on VDD (its net is VM), MC5 the pmos with VM on a source/drain and another gate."""
    ports, body = pex.subckt(netlist.read_text(), f"{cell}__pex")
    devs = pex.mos_devices(body)
    vm = {d["nodes"][1] for d in devs if d["model"].endswith("pmos") and d["nodes"][1] in (d["nodes"][0], d["nodes"][2])
          and "VDD" in (d["nodes"][0], d["nodes"][2])}
    assert len(vm) == 1, f"no unique diode-connected pmos (MC3) in {netlist}"
    vm_net = vm.pop()
    mc5 = [d for d in devs if d["model"].endswith("pmos") and vm_net in (d["nodes"][0], d["nodes"][2])
           and d["nodes"][1] != vm_net]
    assert len(mc5) == 1, f"MC5 not found uniquely: {mc5}"
    gate = mc5[0]["nodes"][1]
    others = {d["nodes"][1] for d in devs if d is not mc5[0]}
    return gate, others


def _pinned(netlist: Path, node: str, level: float, out: Path, cell: str = CELL) -> Path:
    """Copy of an extracted netlist with `node` held at `level` volts above VSS inside the extracted subckt."""
    text = netlist.read_text().replace(f".ENDS {cell}__pex", f"Vpin_mc5 {node} VSS {level}\n.ENDS {cell}__pex")
    out.write_text(text)
    return out


def _static_limit() -> float:
    """The static-power target's limit (W) and its conditions, as docs/targets.yaml gives them."""
    from kuls.flow import targets
    t = next(t for t in targets.load(ROOT) if t["id"] == "static-tt")
    assert t["compare"] == "<=" and t["require"]["corner"] == "mos_tt" and t["require"]["figures.vddl_v"] == 0.4
    return t["limit"]


_CUTS: dict = {}


@pytest.fixture(scope="module")
def cuts(root: Path, tmp_path_factory):
    """cut(cell) -> (cell, the cut copy's extraction, MC5's gate net in it, the intact cell's bench figures at
    mos_tt, a work folder), made once per cell for the module."""
    from kuls.layout import damage
    from kuls.layout.gen import generate

    def cut(cell: str):
        if cell not in _CUTS:
            work = tmp_path_factory.mktemp(f"fb_{cell}")
            cdl = root / "cells" / cell / f"{cell}.cdl"
            gds = damage.write(damage.cut_feedback(generate(cell, None)), work / f"{cell}_feedback_cut.gds", cell)
            r = pex.extract(cell, Path(gds), cdl, work / "pex", allow_lvs_mismatch=True)
            assert r["lvs_combined"] == "mismatch" and r["devices"]["problems"] == []   # LVS fails the cut
            damaged = Path(r["netlist"])
            gate, others = _mc5_gate(damaged, cell)
            assert gate not in others             # damaged: nothing else on MC5's gate
            # intact (the build's extraction, CI's pex step): MC5's gate is VOB, which also drives the buffer
            gate_ok, others_ok = _mc5_gate(root / "build" / cell / "pex" / f"{cell}.pex.spice", cell)
            assert gate_ok in others_ok
            # its figures at the same bench: the committed record (CI's bench-check re-runs it within 0.1 %)
            rec = json.loads((root / "reports" / "results" / f"bench_{cell}_mos_tt.json").read_text())
            intact = rec["figures"]
            assert rec["netlist_kind"] == "pex" and rec["judge"]["pass"] and intact["vddl_v"] == FB_SETUP.vddl
            assert intact["static_w"] <= _static_limit()
            _CUTS[cell] = (cell, damaged, gate, intact, work)
        return _CUTS[cell]
    return cut


@pytest.mark.parametrize("cell", FEEDBACK_CELLS)
def test_feedback_cut_gate_high_fails_the_duty_test(cuts, cell):
    """MC5's cut gate at VDD (MC5 off): the mirror never charges VC and X stays put -- the duty test fails."""
    cell, damaged, gate, _, work = cuts(cell)
    f = bench.run_bench(_pinned(damaged, gate, 1.2, work / "high.pex.spice", cell), cell, FB_SETUP,
                        work / "high", static=False)["figures"]
    assert f["duty"] is None or not (bench.DUTY_MIN <= f["duty"] <= bench.DUTY_MAX), f
    assert any("duty" in r or "follow" in r for r in judge(f).reasons), judge(f).reasons


@pytest.mark.parametrize("cell", FEEDBACK_CELLS)
def test_feedback_cut_gate_low_passes_the_duty_test_and_fails_static_power(cuts, cell):
    """MC5's cut gate at VSS (MC5 always on): the duty test does NOT catch it -- the cell converts, duty in range --
    but its static power is more than 100x the intact cell's and past the static-tt limit, which stands in."""
    cell, damaged, gate, intact, work = cuts(cell)
    f = bench.run_bench(_pinned(damaged, gate, 0.0, work / "low.pex.spice", cell), cell, FB_SETUP,
                        work / "low")["figures"]
    assert bench.DUTY_MIN <= f["duty"] <= bench.DUTY_MAX and judge(f).ok, (f, judge(f).reasons)
    assert f["static_w"] > 100 * intact["static_w"] and f["static_w"] > _static_limit(), (f["static_w"], intact)


# between the rails on the central cell; x2 (the same core) floating, and at the rails above
@pytest.mark.parametrize("cell,level", [(CELL, None), (CELL, 0.3), (CELL, 0.6), ("kuls_tscwls_x2", None)])
def test_feedback_cut_any_gate_level_fails_duty_or_static_power(cuts, cell, level):
    """Between the rails (and floating: ngspice's DC solution picks its level, None here) the cut copy fails the
    duty test or, where it converts, the static-power limit: no level of the cut gate passes both."""
    cell, damaged, gate, _, work = cuts(cell)
    net = damaged if level is None else _pinned(damaged, gate, level, work / f"lvl_{level}.pex.spice", cell)
    f = bench.run_bench(net, cell, FB_SETUP, work / f"lvl_{level}")["figures"]
    duty_fails = f["duty"] is None or not (bench.DUTY_MIN <= f["duty"] <= bench.DUTY_MAX) or not judge(f).ok
    assert duty_fails or f["static_w"] > _static_limit(), (level, f)
