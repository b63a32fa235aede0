"""Kit DRC and LVS gates on every shifter (kuls_tscwls_x1, kuls_tscwls_x2, kuls_wls_x1), with the just-past-limit
and damaged copies that must fail.

Every case really runs the kit's deck (run_drc.py / run_lvs.py): the clean cell and its abutment arrays pass
with zero violations; a copy with one spacing exactly one grid step (0.005 um) under its rule fails on that rule;
LVS matches the committed CDL and each damaged copy (a node's only contact removed, the VOB -> MC5 feedback cut,
MC5's gate tied to VSS, the core inputs VIN/VINB exchanged at MC2/MC1, an inner node cut; for WLS: MW5's contact,
MW1/MW2 exchanged, VZ cut) mismatches it, while it matches the CDL rewired as the damage says (so the mismatch is
that damage, not a short or open it made by accident).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from kuls.layout import damage
from kuls.layout.array import build_arrays
from kuls.layout.cdl import read_subckt
from kuls.layout.gen import generate, write_gds
from kuls.signoff.drc import run_drc
from kuls.signoff.lvs import judge, run_lvs

CELLS = ["kuls_tscwls_x1", "kuls_tscwls_x2", "kuls_wls_x1"]
ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"       # the cases below that test the generator itself, on the central cell
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
# the LVS damages each family has (WLS has no feedback wire of its own: MW5's gate is VZ)
LVS_DAMAGES = {"kuls_tscwls_x1": ["no_contact", "feedback_cut", "feedback_cut_vss", "inputs_swapped", "node_cut"],
               "kuls_tscwls_x2": ["no_contact", "feedback_cut", "feedback_cut_vss", "inputs_swapped", "node_cut"],
               "kuls_wls_x1": ["no_contact", "inputs_swapped", "node_cut"]}
# the exchanged input pair of each family, as the swap rewires it
SWAPPED = {"kuls_tscwls_x1": {"MC2.G": "VINB", "MC1.G": "VIN"}, "kuls_tscwls_x2": {"MC2.G": "VINB", "MC1.G": "VIN"},
           "kuls_wls_x1": {"MW1.G": "VINB", "MW2.G": "VIN"}}


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def cdl(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


@pytest.fixture(scope="module")
def gen(cell, cdl):
    return generate(cell, cdl)


@pytest.fixture(scope="module")
def work(tmp_path_factory, cell):
    return tmp_path_factory.mktemp(f"drc_lvs_{cell}")


@pytest.fixture(scope="module")
def cell_gds(gen, work, cell):
    return write_gds(gen, work / f"{cell}.gds", cell)


# the clean cell, its arrays and the at-the-rule case: the central cell here; CI's drc step runs every cell's clean
# DRC and arrays, and the failing side (spacing one step under its rule) runs on every cell below
@pytest.mark.parametrize("cell", [CELL], indirect=True)
def test_clean_cell_passes_drc(cell_gds, work, cell):
    res = run_drc(cell_gds, cell, work / "drc_cell")
    assert res["merged"], res.get("error")
    assert res["violations"] == 0 and res["clean"], res["by_rule"]


# the clean cell, its arrays and the at-the-rule case: the central cell here; CI's drc step runs every cell's clean
# DRC and arrays, and the failing side (spacing one step under its rule) runs on every cell below
@pytest.mark.parametrize("cell", [CELL], indirect=True)
def test_abutment_arrays_pass_drc(cell_gds, work, cell):
    arrays = build_arrays(cell, cell_gds, work)
    assert [n for n, _ in arrays] == [f"{cell}_arr_stack", f"{cell}_arr_single"]
    for name, path in arrays:
        res = run_drc(path, name, work / f"drc_{name}")
        assert res["merged"], res.get("error")
        assert res["violations"] == 0, (name, res["by_rule"])


@pytest.mark.parametrize("layer,rule,deck_name", [("Metal1", "M1_b", "M1.b"), ("GatPoly", "Gat_b", "Gat.b")])
def test_spacing_one_grid_step_under_rule_fails(gen, work, cell, layer, rule, deck_name):
    d = damage.spacing_cut(gen, layer, rule)
    assert d.damage["after"] == gen.R.nm(rule) - 5 and d.damage["before"] > d.damage["after"]
    assert d.damage["before"] >= gen.R.nm(rule)      # a legal spacing, cut by one grid step
    path = write_gds(d, work / f"cut_{rule}.gds", cell)
    res = run_drc(path, cell, work / f"drc_cut_{rule}")
    assert res["merged"], res.get("error")
    assert not res["clean"]
    assert res["by_rule"].get(deck_name, 0) >= 1, res["by_rule"]


@pytest.mark.parametrize("cell", [CELL], indirect=True)
@pytest.mark.parametrize("layer,rule", [("Metal1", "M1_b"), ("GatPoly", "Gat_b")])
def test_spacing_exactly_at_rule_passes(gen, work, cell, layer, rule):
    """The same shape grown to exactly the rule value is clean: the failing case above fails on the step."""
    d = damage.spacing_cut(gen, layer, rule, grid=0)
    assert d.damage["after"] == gen.R.nm(rule)
    path = write_gds(d, work / f"at_{rule}.gds", cell)
    res = run_drc(path, cell, work / f"drc_at_{rule}")
    assert res["merged"], res.get("error")
    assert res["violations"] == 0, res["by_rule"]


def test_clean_cell_matches_lvs(cell_gds, work, cell, cdl):
    res = run_lvs(cell_gds, cdl, cell, work / "lvs_cell")
    assert res["verdict"] == "match", res


def _rewired_cdl(d, cdl: Path, path: Path) -> Path:
    path.write_text(damage.rewired_reference(cdl.read_text(), d.damage["rewired"]))
    return path


@pytest.mark.parametrize("kind", sorted({k for ks in LVS_DAMAGES.values() for k in ks}))
def test_damaged_copies_fail_lvs(gen, work, cell, cdl, kind):
    if kind not in LVS_DAMAGES[cell]:
        with pytest.raises(damage.LayoutError, match="no feedback wire"):
            damage.DAMAGES[kind](gen)
        return
    d = damage.DAMAGES[kind](gen)
    path = write_gds(d, work / f"{kind}.gds", cell)
    res = run_lvs(path, cdl, cell, work / f"lvs_{kind}")
    assert res["verdict"] == "mismatch", (kind, d.notes[-1], res)
    # the copy is the CDL with exactly the damage's rewiring: the mismatch above is the damage
    ref = run_lvs(path, _rewired_cdl(d, cdl, work / f"{kind}_ref.cdl"), cell, work / f"lvs_{kind}_ref")
    assert ref["verdict"] == "match", (kind, d.damage["rewired"], ref)


def test_damages_apply_and_keep_the_nets_apart(gen, cell):
    """Every damage kind of the cell's family applies to the generated cell; a rewiring copy's nets, labelled as
    the damage means them, touch nowhere else (check_nets, the generator's check_shorts plus vias)."""
    damage.check_nets(gen)
    for kind, fn in damage.DAMAGES.items():
        if kind.startswith("feedback") and "feedback_cut" not in LVS_DAMAGES[cell]:
            continue
        d = fn(gen)
        damage.check_nets(d)
        assert d.notes[-1].startswith("damage:"), kind
    assert damage.DAMAGES["inputs_swapped"](gen).damage["rewired"] == SWAPPED[cell]
    if "feedback_cut" in LVS_DAMAGES[cell]:
        assert damage.DAMAGES["feedback_cut"](gen).damage["rewired"] == {"MC5.G": "VOB_cut"}
        assert damage.DAMAGES["feedback_cut_vss"](gen).damage["rewired"] == {"MC5.G": "VSS"}


def test_damage_sites_follow_the_family():
    """A cell of no known family gets no damage (a clear error, not another family's devices)."""
    g = type("G", (), {"s": type("S", (), {"cell": "kuls_cls_x1"})()})()
    with pytest.raises(damage.LayoutError, match="no damage sites for family 'cls'"):
        damage.family(g)


def test_check_nets_catches_a_jumper_short(gen, cell):
    """Just past the limit: the swap's jumper grown onto another net's Metal2, or a via of it dropped on another
    net's Metal1, fails check_nets."""
    import klayout.db as db

    d = damage.DAMAGES["inputs_swapped"](gen)
    x, y = next(pts[0] for n, ly, pts in d.wires if n == "VZ" and ly == "M2")     # a point of VZ's Metal2
    short = damage._clone(d)
    short.add("Metal2", "VIN", db.Box(x - 5, y - 5, x + 5, y + 5))
    with pytest.raises(damage.LayoutError, match="VIN and VZ|VZ and VIN"):
        damage.check_nets(short)
    col = next(c for c in d.cols if c.net == "VZ")
    via = damage._clone(d)
    h = d.v1 // 2
    via.add("Via1", "VIN", db.Box(col.x - h, col.conts[0] - h, col.x + h, col.conts[0] + h))
    with pytest.raises(damage.LayoutError):
        damage.check_nets(via)


def test_swap_cut_that_strands_other_gates_is_refused():
    """kuls_tscwls_x1: MC6's gate contact sits in the middle of VINB's bar: cutting it off on both sides would also
    cut MC1 off VINB, so the damage refuses (the net would fall into more than one extra piece)."""
    gen = generate(CELL, CDL)
    with pytest.raises(damage.LayoutError, match="pieces"):
        damage.swap_inputs(gen, "MC2", "MC6")


def _lvs_mismatched_devices(run_dir: Path) -> set:
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(next(Path(run_dir).glob("*.lvsdb"))))
    xref = lvs.xref()
    out = set()
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.status() != db.NetlistCrossReference.Match:
                out.add(dp.second().expanded_name() if dp.second() else None)
    return out


def test_swap_really_exchanges_the_gates(gen, cell_gds, work, cell, cdl):
    """The swapped copy fails LVS on the two exchanged input devices only (TSCWLS: MC1, MC2; WLS: MW1, MW2), and
    matches the CDL with their gates exchanged; the clean cell does not match that swapped CDL."""
    d = damage.DAMAGES["inputs_swapped"](gen)
    assert d.damage["rewired"] == SWAPPED[cell]
    path = write_gds(d, work / "swap.gds", cell)
    res = run_lvs(path, cdl, cell, work / "lvs_swap")
    assert res["verdict"] == "mismatch"
    bad = _lvs_mismatched_devices(Path(res["run_dir"]))
    if cell.startswith("kuls_tscwls"):
        assert bad == {t.split(".")[0] for t in SWAPPED[cell]}
    else:
        # WLS: VIN and VINB are the two sides of one inverter (MI2) and each feeds one core gate; with the gates
        # exchanged the LVS pairs the nets the other way round and blames the inverters that drive them instead
        # of MW1/MW2. Either way the mismatch stays on the devices of those two nets, and never reaches the core
        # beyond them (the rewired CDL below matches exactly)
        assert bad and bad <= {"MI1P", "MI1N", "MI2P", "MI2N", "MW1", "MW2"}, bad
    cir = next(Path(res["run_dir"]).glob("*_extracted.cir")).read_text()
    assert "|" not in cir, "nets merged by the damage"
    swapped = _rewired_cdl(d, cdl, work / "swapped.cdl")
    assert run_lvs(path, swapped, cell, work / "lvs_swap_ref")["verdict"] == "match"
    assert run_lvs(cell_gds, swapped, cell, work / "lvs_clean_vs_swapped")["verdict"] == "mismatch"


def test_lvs_verdict_text():
    assert judge("... INFO : Congratulations! Netlists match.") == "match"
    assert judge("ERROR : Netlists don't match") == "mismatch"
    assert judge("Traceback ...") == "error"


def test_other_sizes_from_the_cdl_stay_clean(tmp_path):
    """The generator takes W/L/ng from the CDL: a variant regenerates clean and matching. Input PMOS in 2 fingers
    of 1.36 um (the VL row's full height), MCK 0.8 um and MI2N 0.3 um (the new devices' widths), and MC7 L = 0.5 um:
    the PT row grows by MC7's extra length, so its columns leave the PB row's (the VOB riser from MC5's gate must
    jog to MB1P's drain: with the committed L they line up) and the cell grows, X moving by exactly that length."""
    import dataclasses

    from kuls.layout.cdl import read_cdl, write_cdl

    work = tmp_path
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


def test_mixed_array_of_all_shifters_passes_drc(tmp_path):
    """Every shifter beside every other (both orders, R0/MY and MX/R180 rows, kit cells around) is DRC clean; and
    the array really holds each ordered pair of different cells side by side in each row kind."""
    from kuls.layout.array import build_mixed

    gds = {}
    for c in CELLS:
        gds[c] = write_gds(generate(c), tmp_path / f"{c}.gds", c)
    name, path = build_mixed(gds, tmp_path)
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(path))
    rows = {}
    for inst in ly.cell(name).each_inst():
        c = inst.cell.name
        if c in CELLS:
            rows.setdefault(inst.bbox().bottom, []).append((inst.bbox().left, c))
    assert len(rows) == 2
    for row in rows.values():
        seq = [c for _, c in sorted(row)]
        pairs = set(zip(seq, seq[1:]))
        assert {(a, b) for a in CELLS for b in CELLS if a != b} <= pairs, seq
    res = run_drc(path, name, tmp_path / "drc_mixed")
    assert res["merged"], res.get("error")
    assert res["violations"] == 0, res["by_rule"]


# --------------------------------------------------------------------- schematic damages: LVS alone must fail
# the layout is the cell's own; the reference is damaged (kuls.layout.damage: swap_ports, resize)
@pytest.mark.parametrize("cell,pair", [("kuls_tscwls_x1", ("A", "X")), ("kuls_tscwls_x1", ("VDDL", "VSS")),
                                       ("kuls_tap", ("VDD", "VSS"))])
def test_ports_exchanged_fail_lvs(tmp_path, cell, pair):
    """Two ports exchanged on the CDL's subckt line, the devices untouched: the kit pairs pins by name and would
    match; the interface order read from the layout (kuls.signoff.ports) makes it a mismatch."""
    gds = write_gds(generate(cell, ROOT / "cells" / cell / f"{cell}.cdl"), tmp_path / f"{cell}.gds", cell)
    ref = tmp_path / "swapped.cdl"
    ref.write_text(damage.swap_ports((ROOT / "cells" / cell / f"{cell}.cdl").read_text(), cell, *pair))
    res = run_lvs(gds, ref, cell, tmp_path / "lvs", ties=True)
    assert res["verdict"] == "mismatch", res
    assert len(res["port_order"]) == 1 and all(f"{p} at" in res["port_order"][0] for p in pair), res["port_order"]
    if "ties" in res and "kit_lvs" not in res:      # a cell with devices: the kit itself matched it by name
        assert res["ties"]["ok"]


@pytest.mark.parametrize("cell", [CELL], indirect=True)
@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_size_one_grid_step_past_fails_lvs(cell_gds, work, cell, key, side):
    """The KLayout path compares W and L exactly (no tolerance): one grid step (0.005 um) off either way on the
    first device fails; the committed size (test_clean_cell_matches_lvs) is the value at the limit."""
    text = CDL.read_text()
    dev = read_subckt(text, cell)[1][0][0][1:]
    v = damage.size(text, dev, key)
    past = damage.past_tolerance(v, 0.0)[f"{side}_past"]
    assert past is not None and abs(abs(past - v) - 0.005) < 1e-9
    ref = work / f"size_{key}_{side}.cdl"
    ref.write_text(damage.resize(text, dev, key, past))
    res = run_lvs(cell_gds, ref, cell, work / f"lvs_size_{key}_{side}", ties=False)
    assert res["verdict"] == "mismatch", (dev, key, past, res)
    assert res["port_order"] == []
