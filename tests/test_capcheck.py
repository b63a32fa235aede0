"""The extracted netlist's capacitance against Magic's extraction of the same GDS (kuls.signoff.capcheck): the
gate passes the shifters' klayout-pex netlists and fails a copy whose capacitors are scaled just past the band on
either side, halved or doubled, or one net's doubled; nets are paired by the devices on them, fingers merged."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kuls.signoff import capcheck as cc
from kuls.signoff.lvs_magic import extract

ROOT = Path(__file__).resolve().parents[1]
SHIFTERS = ("kuls_tscwls_x1", "kuls_tscwls_x2", "kuls_wls_x1")


def scaled(text: str, factor: float, net: str | None = None) -> str:
    """The netlist with every capacitor (or every one on `net`) multiplied by factor."""
    def one(m):
        a, b = m.group(2).lstrip("\\"), m.group(3).lstrip("\\")
        if net is not None and net not in (a, b):
            return m.group(0)
        return f"{m.group(1)}{float(m.group(4)) * factor:.9g}{m.group(5)}"
    return re.sub(r"(?m)^(C\S*\s+(\S+)\s+(\S+)\s+)([0-9.eE+-]+)(f?)\b", one, text)


@pytest.fixture(scope="module", params=SHIFTERS)
def pair(request, tmp_path_factory):
    """(cell, the built kpex netlist's text, Magic's capacitance extraction of the built GDS)."""
    cell = request.param
    run = tmp_path_factory.mktemp(f"cap_{cell}")
    mag = extract(ROOT / "build" / cell / f"{cell}.gds", cell, run, caps=True)
    assert mag["ok"], mag["errors"]
    return cell, (ROOT / "build" / cell / "pex" / f"{cell}.pex.spice").read_text(), Path(mag["spice"]).read_text()


def judge(pair, text):
    cell, _, ref = pair
    return cc.compare(text, f"{cell}__pex", ref, cell)


def test_extraction_passes_with_every_net_paired(pair):
    cell, text, _ = pair
    r = judge(pair, text)
    assert r["ok"], r["faults"]
    assert {"A", "X", "VDD", "VDDL", "VSS"} <= {n for row in r["nets"] for n in row["pex"]}
    assert len(r["nets"]) >= 10 and all(len(row["pex"]) == len(row["magic"]) == 1 for row in r["nets"])
    assert 0.6 < r["total"]["ratio"] < 1.0


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_halved_or_doubled_capacitance_fails(pair, factor):
    """The issue's damage (every capacitor at half) and its mirror: every net falls outside the band."""
    r = judge(pair, scaled(pair[1], factor))
    assert not r["ok"]
    assert len(r["faults"]) == len(r["nets"]) + 1          # every net and the total


@pytest.mark.parametrize("side", ["lo", "hi"])
def test_just_past_each_side_of_the_band(pair, side):
    """Every capacitor scaled so that the extreme net's ratio lands 0.1 % past the band's edge fails on that net;
    0.1 % inside, it passes."""
    rows = judge(pair, pair[1])["nets"]
    edge, worst = (cc.RATIO_LO, min(r["ratio"] for r in rows)) if side == "lo" else \
        (cc.RATIO_HI, max(r["ratio"] for r in rows))
    out, inside = (0.999, 1.001) if side == "lo" else (1.001, 0.999)
    bad = judge(pair, scaled(pair[1], edge / worst * out))
    assert not bad["ok"] and len(bad["faults"]) >= 1, bad["faults"]
    good = judge(pair, scaled(pair[1], edge / worst * inside))
    assert good["ok"], good["faults"]


def test_one_inner_net_doubled_fails_on_that_net(pair):
    """Not only the total: the capacitors on one inner net doubled fail that net while the total stays inside."""
    r0 = judge(pair, pair[1])
    inner = max((r for r in r0["nets"] if r["pex"][0] not in ("A", "X", "VDD", "VDDL", "VSS")),
                key=lambda r: r["c_pex_fF"])
    r = judge(pair, scaled(pair[1], 2.0, inner["pex"][0]))
    assert cc.RATIO_LO <= r["total"]["ratio"] <= cc.RATIO_HI
    assert any(f.startswith(f"{inner['pex'][0]} ") for f in r["faults"]), r["faults"]


def test_a_device_missing_leaves_nets_unpaired(pair):
    cell, text, ref = pair
    first = next(m for m in re.finditer(r"(?m)^X\S+ .*sg13_lv_[np]mos.*$", ref))
    r = cc.compare(text, f"{cell}__pex", ref[:first.start()] + ref[first.end():], cell)
    assert not r["ok"] and any("pair with no net" in f for f in r["faults"]), r["faults"]


def test_fingers_merge_into_one_signature():
    one = [{"model": "sg13_lv_pmos", "nodes": ["Y", "A", "VDD", "VDD"], "w": 2.45e-6, "l": 0.13e-6, "m": 1}]
    two = [dict(one[0], w=1.225e-6), dict(one[0], nodes=["VDD", "A", "Y", "VDD"], w=1.225e-6)]
    assert cc.signatures(one) == cc.signatures(two)
    assert cc.signatures(one) != cc.signatures([dict(one[0], w=2.4e-6)])
