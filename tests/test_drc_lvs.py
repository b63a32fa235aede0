"""Kit DRC and LVS gates on kuls_tscwls_x1, with the just-past-limit and damaged copies that must fail.

Every case really runs the kit's deck (run_drc.py / run_lvs.py): the clean cell and its abutment arrays pass
with zero violations; a copy with one spacing exactly one grid step (0.005 um) under its rule fails on that rule;
LVS matches the committed CDL and each damaged copy (a node's only contact removed, the VOB -> MC5 feedback cut,
A and VINB exchanged at MC2/MC1, an inner node cut) mismatches.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from kuls.layout import damage
from kuls.layout.array import build_arrays
from kuls.layout.gen import generate, write_gds
from kuls.signoff.drc import run_drc
from kuls.signoff.lvs import judge, run_lvs

CELL = "kuls_tscwls_x1"
ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"


@pytest.fixture(scope="module")
def gen():
    return generate(CELL, CDL)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("drc_lvs")


@pytest.fixture(scope="module")
def cell_gds(gen, work):
    return write_gds(gen, work / f"{CELL}.gds", CELL)


def test_clean_cell_passes_drc(cell_gds, work):
    res = run_drc(cell_gds, CELL, work / "drc_cell")
    assert res["merged"], res.get("error")
    assert res["violations"] == 0 and res["clean"], res["by_rule"]


def test_abutment_arrays_pass_drc(cell_gds, work):
    arrays = build_arrays(CELL, cell_gds, work)
    assert [n for n, _ in arrays] == [f"{CELL}_arr_stack", f"{CELL}_arr_single"]
    for name, path in arrays:
        res = run_drc(path, name, work / f"drc_{name}")
        assert res["merged"], res.get("error")
        assert res["violations"] == 0, (name, res["by_rule"])


@pytest.mark.parametrize("layer,rule,deck_name", [("Metal1", "M1_b", "M1.b"), ("GatPoly", "Gat_b", "Gat.b")])
def test_spacing_one_grid_step_under_rule_fails(gen, work, layer, rule, deck_name):
    d = damage.spacing_cut(gen, layer, rule)
    assert d.damage["after"] == gen.R.nm(rule) - 5 and d.damage["before"] > d.damage["after"]
    assert d.damage["before"] >= gen.R.nm(rule)      # a legal spacing, cut by one grid step
    path = write_gds(d, work / f"cut_{rule}.gds", CELL)
    res = run_drc(path, CELL, work / f"drc_cut_{rule}")
    assert res["merged"], res.get("error")
    assert not res["clean"]
    assert res["by_rule"].get(deck_name, 0) >= 1, res["by_rule"]


@pytest.mark.parametrize("layer,rule", [("Metal1", "M1_b"), ("GatPoly", "Gat_b")])
def test_spacing_exactly_at_rule_passes(gen, work, layer, rule):
    """The same shape grown to exactly the rule value is clean: the failing case above fails on the step."""
    d = damage.spacing_cut(gen, layer, rule, grid=0)
    assert d.damage["after"] == gen.R.nm(rule)
    path = write_gds(d, work / f"at_{rule}.gds", CELL)
    res = run_drc(path, CELL, work / f"drc_at_{rule}")
    assert res["merged"], res.get("error")
    assert res["violations"] == 0, res["by_rule"]


def test_clean_cell_matches_lvs(cell_gds, work):
    res = run_lvs(cell_gds, CDL, CELL, work / "lvs_cell")
    assert res["verdict"] == "match", res


@pytest.mark.parametrize("kind", ["no_contact", "feedback_cut", "feedback_cut_vss", "inputs_swapped", "node_cut"])
def test_damaged_copies_fail_lvs(gen, work, kind):
    d = damage.DAMAGES[kind](gen)
    path = write_gds(d, work / f"{kind}.gds", CELL)
    res = run_lvs(path, CDL, CELL, work / f"lvs_{kind}")
    assert res["verdict"] == "mismatch", (kind, d.notes[-1], res)


def _devices(cir: str):
    out = []
    for l in cir.splitlines():
        if not l.startswith("M"):
            continue
        t = l.split()
        kv = dict(x.split("=", 1) for x in t[6:] if "=" in x)
        out.append(dict(d=t[1], g=t[2], s=t[3], model=t[5], w=kv.get("W"), l=kv.get("L")))
    return out


def _a_gated_pulldown_drain_is_vc(run_dir: Path) -> bool:
    """Is the 1 um NMOS gated by A the one whose drain is MC4's (the 1.5 um PMOS's) drain, i.e. MC2 in place?"""
    devs = _devices(next(Path(run_dir).glob("*_extracted.cir")).read_text())
    mc4 = [d for d in devs if "pmos" in d["model"] and d["w"] == "1.5u"]
    assert len(mc4) == 1
    vc = {mc4[0]["d"], mc4[0]["s"]} - {"VDD"}
    pd = [d for d in devs if "nmos" in d["model"] and d["w"] == "1u" and d["g"] == "A"]
    assert len(pd) == 1, pd
    drain = {pd[0]["d"], pd[0]["s"]} - {"VSS"}
    return bool(drain & vc)


def test_swap_really_exchanges_the_gates(gen, cell_gds, work):
    """In the swapped copy the 1 um pull-down gated by A is MC1 (drain VN), not MC2 (drain VC = MC4's drain),
    and no nets are merged; in the clean cell it is MC2."""
    clean = run_lvs(cell_gds, CDL, CELL, work / "lvs_swap_ref")
    assert _a_gated_pulldown_drain_is_vc(Path(clean["run_dir"]))
    d = damage.swap_inputs(gen)
    path = write_gds(d, work / "swap.gds", CELL)
    res = run_lvs(path, CDL, CELL, work / "lvs_swap")
    assert res["verdict"] == "mismatch"
    assert not _a_gated_pulldown_drain_is_vc(Path(res["run_dir"]))
    cir = next(Path(res["run_dir"]).glob("*_extracted.cir")).read_text()
    assert "|" not in cir, "nets merged by the damage"


def test_lvs_verdict_text():
    assert judge("... INFO : Congratulations! Netlists match.") == "match"
    assert judge("ERROR : Netlists don't match") == "mismatch"
    assert judge("Traceback ...") == "error"


def test_other_sizes_from_the_cdl_stay_clean(work):
    """The generator takes W/L/ng from the CDL: a variant regenerates clean and matching. Input PMOS in 2 fingers
    of 1.36 um (the VL row's full height), MCK 0.8 um and MI2N 0.3 um (the new devices' widths), and MC7 L = 0.5 um:
    the PT row grows by MC7's extra length, so its columns leave the PB row's (the VOB riser from MC5's gate must
    jog to MB1P's drain: with the committed L they line up) and the cell grows, X moving by exactly that length."""
    import dataclasses

    from kuls.layout.cdl import read_cdl, write_cdl

    sub = read_cdl(CDL, CELL)
    devs = [d for k, d in sub.devices.items() if k == d.name]
    change = {"MI1P": dict(w=2.72, ng=2), "MC7": dict(l=0.5), "MCK": dict(w=0.8, ng=2), "MI2N": dict(w=0.3)}
    new = []
    for d in devs:
        for name, kw in change.items():
            if d.name.endswith(name):
                d = dataclasses.replace(d, **kw)
        new.append(d)
    cdl = work / "variant.cdl"
    write_cdl(cdl, CELL, sub.ports, new)
    g = generate(CELL, cdl)
    ref = generate(CELL, CDL)

    def widths(gen, dev):
        return sorted(f.yhi - f.ylo for f in gen.fingers if f.dev == dev)

    assert widths(g, "MI1P") == [1360, 1360]
    assert widths(g, "MCK") == [400, 400] and widths(g, "MI2N") == [300]
    mc7 = {f.l for f in g.fingers if f.dev == "MC7"}
    assert mc7 == {500}
    grow = 500 - {f.l for f in ref.fingers if f.dev == "MC7"}.pop()
    # the VOB link jogs by MC7's extra length (straight in the committed cell)
    assert ref.term_cols("MB1P.D")[0].x == ref.pads["MC5"].x
    assert g.term_cols("MB1P.D")[0].x - g.pads["MC5"].x == grow
    assert g.term_cols("MB2P.D")[0].x - ref.term_cols("MB2P.D")[0].x == grow
    path = write_gds(g, work / "variant" / f"{CELL}.gds", CELL)
    res = run_drc(path, CELL, work / "drc_variant")
    assert res["merged"] and res["violations"] == 0, res["by_rule"]
    lvs = run_lvs(path, cdl, CELL, work / "lvs_variant")
    assert lvs["verdict"] == "match"
    assert g.width > ref.width
