"""Row cells (issue 8): kuls_tap, kuls_fill_x1, kuls_fill_x2 -- the frame, the tap policy, LVS seeing each tie,
the DRC arrays, the damaged tap, the views.

Every kit run here really runs (the kit's DRC deck; its LVS deck files through kuls.signoff.ties; Magic): the tap
alone has its substrate on VSS and its well on VDD, beside a fill and a shifter the fill's well and substrate are
tied through it and the shifter's VDDL well is on VDDL, two fills alone leave both on no supply; the tap with its
VDD tie's contacts (or its VSS tie's) removed fails kit-deck LVS and Magic LVS; its band pSD one grid step too
close to the n-tap fails pSD.d1 while exactly at the rule it is clean; the mixed row array holds every cell beside
every other, abutted and with each fill between (the kit's sg13g2_fill_1 too, between bands of our fills), in R0/MY
and MX/R180 rows among kit cells (CI's drc-mixed step runs the kit's DRC on it, and its drc step on each row cell
and its arrays); every cell carries the pSD strip under its VSS rails (alone clean under pSD.k, the fill of one
site one grid step short fails it), every kit cell has pSD where it reaches, and the fills' array without their
strips fails pSD.k at the kit fill.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from kuls.layout import damage
from kuls.layout import frame as F
from kuls.layout import taps
from kuls.layout.array import FILLS, KIT_FILL, build_row_mixed, kit_gds
from kuls.layout.gen import LayoutError, generate, load_stick, nm, vss_psd_over_edge, write_gds
from kuls.rules import load_rules
from kuls.signoff import ties
from kuls.signoff.drc import run_drc
from kuls.signoff.lvs import check_cdl, run_lvs
from kuls.signoff.lvs_magic import judge_ext, run_lvs_magic

ROOT = Path(__file__).resolve().parents[1]
TAP, FILL1, FILL2 = "kuls_tap", "kuls_fill_x1", "kuls_fill_x2"
ROW = (TAP, FILL1, FILL2)
SHIFTERS = ("kuls_tscwls_x1", "kuls_tscwls_x2", "kuls_wls_x1")
SITES = {TAP: 2, FILL1: 1, FILL2: 2}


@pytest.fixture(scope="module")
def R():
    return load_rules()


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("row")


@pytest.fixture(scope="module")
def gens():
    return {c: generate(c, ROOT / "cells" / c / f"{c}.cdl") for c in ROW + SHIFTERS}


@pytest.fixture(scope="module")
def gds(gens, work):
    return {c: write_gds(g, work / c / f"{c}.gds", c) for c, g in gens.items()}


def _cdl(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


def _region(path: Path, cell: str, ld) -> db.Region:
    ly = db.Layout()
    ly.read(str(path))
    li = ly.find_layer(*ld)
    return db.Region(ly.cell(cell).begin_shapes_rec(li)).merged() if li is not None else db.Region()


# ---------------------------------------------------------------------------------------------- the frame

@pytest.mark.parametrize("cell", ROW)
def test_row_cell_is_in_the_frame(gds, R, cell):
    L = R.layers
    W = SITES[cell] * nm(F.SITE_W)
    path = gds[cell]
    assert _region(path, cell, L["prBoundary.bnd"]).bbox() == db.Box(0, 0, W, nm(F.CELL_H))
    m1p = _region(path, cell, L["Metal1.pin"])
    for y in (0, nm(F.ROW_H), nm(F.CELL_H)):
        rail = db.Region(db.Box(0, y - nm(F.RAIL_W) // 2, W, y + nm(F.RAIL_W) // 2))
        assert (rail - m1p).is_empty(), f"rail at y={y}"
    m3p = _region(path, cell, L["Metal3.pin"])
    assert m3p.count() == 2 and all(b.width() == W for b in (p.bbox() for p in m3p.each()))
    # the VDD band runs on beyond both edges, like a kit cell's; no VDDL well, no device, no poly, no Metal2
    nw = _region(path, cell, L["NWell"])
    assert [p.bbox() for p in nw.each()] == [db.Box(-nm(F.NW_OVER_EDGE), nm(F.NW_LO), W + nm(F.NW_OVER_EDGE),
                                                    nm(F.NW_HI))]
    for layer in ("GatPoly", "Metal2", "Via1", "Via2"):
        assert _region(path, cell, L[layer]).is_empty(), layer
    act, cont = _region(path, cell, L["Activ"]), _region(path, cell, L["Cont"])
    if cell == TAP:         # a tie strip under each rail, a contact every site
        assert act.count() == 3 and cont.count() == 3 * SITES[cell]
    else:                   # tapless: nothing to tie with
        assert act.is_empty() and cont.is_empty()


# the pSD strip under the VSS rails: every cell carries it, tapless or not, as every kit cell does
@pytest.mark.parametrize("cell", ROW + SHIFTERS)
def test_every_cell_carries_the_vss_psd_strip(gens, gds, R, cell):
    """Under both VSS rails the cell's pSD covers +-TAP_PSD_HALF over its whole width and vss_psd_over_edge
    beyond both edges (at least the kit's 0.07), and that strip alone meets pSD.k."""
    W, ps = gens[cell].width, nm(F.TAP_PSD_HALF)
    po = vss_psd_over_edge(W, R)
    assert po >= nm(F.PSD_OVER_EDGE)
    psd = _region(gds[cell], cell, R.layers["pSD"])
    for y in (0, nm(F.CELL_H)):
        strip = db.Region(db.Box(-po, y - ps, W + po, y + ps))
        assert (strip - psd).is_empty(), f"{cell}: pSD strip at y={y}"
        assert psd.interacting(strip).area() >= R.pSD_k * 1e6, f"{cell}: pSD.k"


def test_vss_psd_over_edge_is_the_least_that_meets_psd_k(R):
    """One site: the least grid value whose strip meets pSD.k (0.11: 0.70 x 0.36 = 0.252 um2; 0.105 gives
    0.2484); two sites and more: the kit's 0.07."""
    area = lambda w, po: (w + 2 * po) * 2 * nm(F.TAP_PSD_HALF) / 1e6
    one = nm(F.SITE_W)
    po = vss_psd_over_edge(one, R)
    assert area(one, po) >= R.pSD_k > area(one, po - 5) and po == 110
    for sites in (2, 3, 20):
        assert vss_psd_over_edge(sites * one, R) == nm(F.PSD_OVER_EDGE)


def test_every_kit_cell_has_psd_where_a_strip_reaches_into_it(R):
    """A strip's reach beyond our edge lies where any neighbour has pSD of its own: every kit cell carries pSD
    under its VSS rail (+-TAP_PSD_HALF) over its whole width, and is wider than the farthest reach; so the reach
    adds no pSD in a row (the shifters' and row cells' own strips: test_every_cell_carries_the_vss_psd_strip)."""
    kit = db.Layout()
    kit.read(str(kit_gds()))
    L = R.layers
    psd_l, bnd_l = kit.find_layer(*L["pSD"]), kit.find_layer(*L["prBoundary.bnd"])
    reach = vss_psd_over_edge(nm(F.SITE_W), R)
    ps, n = nm(F.TAP_PSD_HALF), 0
    for c in kit.each_cell():
        b = c.bbox_per_layer(bnd_l)
        if not c.name.startswith("sg13g2_") or b.empty() or b.height() != nm(F.ROW_H):
            continue
        psd = db.Region(c.begin_shapes_rec(psd_l)).merged()
        assert (db.Region(db.Box(b.left, b.bottom - ps, b.right, b.bottom + ps)) - psd).is_empty(), c.name
        assert b.width() >= reach, c.name
        n += 1
    assert n >= 80, n


def _stripped(g, over: int | None = None):
    """A copy of a fill whose VSS pSD strips are gone (over None) or reach only `over` nm beyond its edges."""
    d = damage._clone(g)
    ps = nm(F.TAP_PSD_HALF)
    for y in (0, nm(F.CELL_H)):
        if over is None:
            damage._sub(d, "pSD", db.Box(-nm(1), y - ps, d.width + nm(1), y + ps))
        else:
            damage._sub(d, "pSD", db.Box(-nm(1), y - ps, -over, y + ps))
            damage._sub(d, "pSD", db.Box(d.width + over, y - ps, d.width + nm(1), y + ps))
    return d


def test_kit_fill_between_stripless_fills_fails_psd_k(gens, work):
    """The row array of the fills alone (a kit fill_1 between, over and under them: build_row_mixed) with the
    fills' VSS pSD strips removed leaves the kit fill's strip alone: pSD.k (CI's drc-mixed runs the same
    array with the fills as drawn, clean)."""
    paths = {c: write_gds(_stripped(gens[c]), work / "stripless" / f"{c}.gds", c) for c in FILLS}
    name, path = build_row_mixed(paths, work / "stripless")
    res = run_drc(path, name, work / "drc_stripless")
    assert res["merged"] and res["by_rule"].get("pSD.k", 0) >= 1, res["by_rule"]


def test_one_site_fill_strip_one_grid_step_short_fails_psd_k(gens, work, R):
    """kuls_fill_x1 alone with its strips reaching one grid step less than vss_psd_over_edge: pSD.k under both
    rails (as drawn, the cell alone is clean: CI's drc step)."""
    po = vss_psd_over_edge(gens[FILL1].width, R)
    path = write_gds(_stripped(gens[FILL1], po - 5), work / "short" / f"{FILL1}.gds", FILL1)
    res = run_drc(path, FILL1, work / "drc_short")
    assert res["merged"] and res["by_rule"] == {"pSD.k": 2}, res["by_rule"]


def test_sticks_draw_the_policy():
    """Each row cell's stick draws the ties its family's policy names; the shifters' the default (both strips)."""
    for cell in ROW + SHIFTERS:
        s, p = load_stick(cell), taps.policy(cell)
        want = set(([p.substrate] if p.substrate else []) + (["VDD"] if "VDD" in p.wells else []))
        assert set(s.ties) == want, cell
    assert taps.policy(FILL1).tapless and not taps.policy(TAP).tapless
    assert taps.policy(TAP).wells == ("VDD",)            # no VDDL well in the tap: no shifter leaves one untied


def test_generator_refuses_a_row_stick_it_cannot_draw(tmp_path):
    import dataclasses

    from kuls.layout.gen import Gen

    R = load_rules()
    s = load_stick(FILL1)
    for bad, msg in ((dict(width_sites=None), "no devices and no width_sites"),
                     (dict(vdd_well="sideways"), "vdd_well"), (dict(ties=("VSS", "VDDL")), "only 'VSS' and 'VDD'")):
        with pytest.raises(LayoutError, match=msg):
            Gen(dataclasses.replace(s, **bad), {}, R).build()


def test_vddl_tie_costs_the_shifter_no_site(gens):
    """The VDDL tap lies within the x-span of the VDDL PMOS' Activ (the well they need anyway)."""
    for cell in SHIFTERS:
        g = gens[cell]
        vl = [b for row, b in g.acts if row == "VL"]
        tap = g.region("Activ", "VDDL").bbox()
        assert min(b.left for b in vl) <= tap.left and tap.right <= max(b.right for b in vl), cell


# ---------------------------------------------------------------------------------------------- the policy's figures

def _reach(tie: db.Region, cont: db.Region, hi: int) -> int:
    """The smallest growth of the contacts (5 nm grid, up to hi) that covers the tie Activ."""
    lo = 0
    while hi - lo > 5:
        mid = (lo + hi) // 10 * 5
        lo, hi = (lo, mid) if (tie - cont.sized(mid)).is_empty() else (mid, hi)
    return hi


def test_every_tie_lies_within_the_contact_reach(gens, R):
    """Each cell's tie Activ (the strips, the VDDL tap) lies within tie_contact_reach_um of a contact of its net;
    grown one grid step less than its farthest part needs, the contacts leave some of it uncovered."""
    reach = nm(taps.tie_contact_reach_um(R))
    for cell, g in gens.items():
        found = 0
        for net in ("VSS", "VDD", "VDDL"):
            tie = g.region("Activ", net).merged()
            if tie.is_empty():
                continue
            found += 1
            cont = g.region("Cont", net).merged() & tie
            assert (tie - cont.sized(reach)).is_empty(), (cell, net)
            r = _reach(tie, cont, reach)
            assert not (tie - cont.sized(r - 5)).is_empty(), (cell, net, r)
        assert found == (0 if cell in FILLS else 3 if cell in SHIFTERS else 2), (cell, found)
    assert R.LU_c > taps.tie_contact_reach_um(R) and R.LU_d1 > taps.tie_contact_reach_um(R)


def test_figures_of_the_policy_come_from_the_rule_table(R):
    lu = taps.lu_limits(R)
    assert lu["LU.a"] == R.LU_a and R.source("LU_c1").endswith("sg13g2_maximal.drc")
    assert taps.tap_gap_limit_um(R) == 2 * min(R.LU_a, R.LU_b)
    assert taps.tie_contact_reach_um(R) == F.TAP_CONT_PITCH + R.Cnt_c < min(R.LU_c, R.LU_c1, R.LU_d, R.LU_d1)
    # just past the limit each way: one site less would not hold the well, the figure itself does
    sites = taps.vddl_tie_cell_sites(R)
    need = 2 * (F.KIT_NW_REACH + R.NW_b1) + max(R.NW_a, R.Cnt_a + 2 * R.Cnt_c + 2 * R.NW_e)
    assert sites * F.SITE_W >= need > (sites - 1) * F.SITE_W


def doc_figures(text: str) -> dict:
    """The figures docs/frame.md's tap policy quotes: LU.x values, the tap gap, the contact reach, the sites."""
    sec = text[text.index("## Tap policy"):text.index("## Signal pins")]
    out = {f"LU.{k}": float(v) for k, v in re.findall(r"LU\.(\w+)\s+\((\d+\.\d+) µm", sec)}
    out["gap"] = float(re.search(r"= (\d+\.\d+) µm apart edge to edge", sec).group(1))
    out["reach"] = float(re.search(r"more than (\d+\.\d+) beyond one", sec).group(1))
    out["sites"] = int(re.search(r"need \*\*(\d+) sites\*\*", sec).group(1))
    return out


def test_frame_doc_quotes_the_policy_figures(R):
    got = doc_figures((ROOT / "docs" / "frame.md").read_text())
    assert {"LU.a", "LU.b"} <= set(got)
    want = {k: R[k] for k in got if k.startswith("LU.")}     # LU.d1 (6.00 µm) stands for LU.c/c1/d/d1
    assert len({R[k] for k in ("LU.c", "LU.c1", "LU.d", "LU.d1")}) == 1
    want.update({"gap": taps.tap_gap_limit_um(R), "reach": round(taps.tie_contact_reach_um(R), 2),
                 "sites": taps.vddl_tie_cell_sites(R)})
    assert got == want
    # a page quoting another figure is caught
    bad = (ROOT / "docs" / "frame.md").read_text().replace("need **11 sites**", "need **10 sites**")
    assert doc_figures(bad)["sites"] != want["sites"]


# ---------------------------------------------------------------------------------------------- LVS sees each tie

def _abut(work: Path, gds: dict, name: str, cells: list[str]) -> Path:
    """The cells side by side in R0 from x = 0, flattened into one top cell."""
    ly = db.Layout()
    for c in set(cells):
        ly.read(str(gds[c]))
    top = ly.create_cell(name)
    x = 0
    for c in cells:
        cc = ly.cell(c)
        top.insert(db.CellInstArray(cc.cell_index(), db.Trans(db.Vector(x, 0))))
        x += cc.bbox_per_layer(ly.layer(189, 4)).width()
    top.flatten(True)
    path = work / f"{name}.gds"
    opt = db.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    ly.write(str(path), opt)
    return path


def _reading(path: Path, top: str, run_dir: Path) -> ties.Reading:
    return ties.read(ties.extract(path, top, run_dir))


def test_tap_alone_ties_substrate_and_well(gds, work):
    res = ties.check(gds[TAP], TAP, _cdl(TAP), work / "ties_tap")
    assert res["ok"], res["faults"]
    assert {(b["kind"], b["net"]) for b in res["bodies"]} == {("substrate", "VSS"), ("well", "VDD")}
    assert res["ties"] == {"ntap": 1, "ptap": 2}


def test_fill_alone_is_tapless(gds, work):
    for cell in (FILL1, FILL2):
        res = ties.check(gds[cell], cell, _cdl(cell), work / f"ties_{cell}")
        assert res["ok"], res["faults"]
        assert {(b["kind"], b["net"]) for b in res["bodies"]} == {("substrate", None), ("well", None)}
        # held to the tap's policy instead, the same extraction fails: its bodies are on no supply
        assert ties.check(gds[cell], cell, _cdl(cell), work / f"ties_{cell}_as_tap", ties=taps.policy(TAP))["faults"]


def test_tap_ties_an_abutted_fill_and_a_shifter_keeps_its_vddl_well(gds, work):
    """fill_x2 | tap | fill_x1 | kuls_wls_x1: one substrate on VSS, the VDD band (the fills' part too) on VDD, the
    shifter's VDDL well on VDDL."""
    cells = [FILL2, TAP, FILL1, "kuls_wls_x1"]
    path = _abut(work, gds, "row_tap_fill", cells)
    r = _reading(path, "row_tap_fill", work / "ties_abutted")
    subs = [b for b in r.bodies if b.kind == "substrate"]
    wells = [b for b in r.bodies if b.kind == "well"]
    assert [b.net for b in subs] == ["VSS"]
    w2 = SITES[FILL2] * nm(F.SITE_W)
    band = [b for b in wells if b.box[0] < 0 < b.box[2]]           # the well over fill_x2 (x from -0.24)
    assert len(band) == 1 and band[0].net == "VDD" and band[0].box[2] > w2     # reaches on through the tap
    shifter_x0 = sum(SITES[c] for c in cells[:3]) * nm(F.SITE_W)
    vddl = [b for b in wells if b.box[0] > shifter_x0 and b.box[3] < nm(F.NW_HI) and b.net == "VDDL"]
    assert len(vddl) == 1, wells
    assert all(b.net in ("VDD", "VDDL") for b in wells)


def test_fills_without_a_tap_leave_their_bodies_on_no_supply(gds, work):
    path = _abut(work, gds, "row_fills", [FILL1, FILL2, FILL1])
    r = _reading(path, "row_fills", work / "ties_fills")
    assert r.bodies and all(b.net is None for b in r.bodies)
    assert r.ties == {"ntap": 0, "ptap": 0}


def test_clean_row_cells_pass_lvs(gds, work):
    for cell in ROW:
        res = run_lvs(gds[cell], _cdl(cell), cell, work / f"lvs_{cell}")
        assert res["verdict"] == "match", res
        assert "not run" in res["kit_lvs"] and res["ties"]["ok"]
        mag = run_lvs_magic(gds[cell], ROOT / "cells" / cell / f"{cell}.spice", cell, work / f"lvs_magic_{cell}")
        assert mag["verdict"] == "match", mag["reasons"]


@pytest.mark.parametrize("net,body", [("VDD", "well"), ("VSS", "substrate")])
def test_tap_without_a_ties_contacts_fails_lvs(gens, work, net, body):
    """The tap's VDD tie (the catalogue's no_contact) or VSS ties with every contact removed: the body they held
    is on no supply, kit-deck LVS and Magic LVS both fail; the copy differs from the tap in those contacts only."""
    g = gens[TAP]
    d = damage.DAMAGES["no_contact"](g) if net == "VDD" else damage.remove_contact(g, "tie:VSS")
    assert d.damage["term"] == f"tie:{net}" and d.damage["contacts"] == (2 if net == "VDD" else 4)
    diff = {k for k in set(g.shapes) | set(d.shapes)
            if not (g.shapes.get(k, db.Region()) ^ d.shapes.get(k, db.Region())).is_empty()}
    assert diff == {("Cont", net)}
    path = write_gds(d, work / f"tap_no_{net}.gds", TAP)
    res = run_lvs(path, _cdl(TAP), TAP, work / f"lvs_tap_no_{net}")
    assert res["verdict"] == "mismatch"
    assert any(f"{body} at" in f and "no supply" in f for f in res["ties"]["faults"]), res["ties"]["faults"]
    mag = run_lvs_magic(path, ROOT / "cells" / TAP / f"{TAP}.spice", TAP, work / f"lvs_magic_tap_no_{net}")
    assert mag["verdict"] == "mismatch", mag["reasons"]


def test_ties_judge_catches_each_fault():
    """The judge on readings just past each limit: a short, an unknown label, a missing port, a well on the wrong
    supply, a supply without its well, a tie in a tapless cell."""
    Body, Reading = ties.Body, ties.Reading
    ports = ["VDD", "VDDL", "VSS"]
    good = Reading(labels=["VDD", "VDDL", "VDDL", "VSS"], bodies=[Body("substrate", [0, 0, 1, 1], "VSS"),
                                                                Body("well", [0, 0, 1, 1], "VDD")],
                   ties={"ntap": 1, "ptap": 2})
    tap = taps.policy(TAP)
    assert ties.judge(good, ports, tap) == []
    cases = {
        "a short": Reading(["VDD,VSS", "VDDL"], good.bodies, good.ties),
        "which is no port": Reading(good.labels + ["A"], good.bodies, good.ties),
        "port VDDL": Reading(["VDD", "VSS"], good.bodies, good.ties),
        "not VDD": Reading(good.labels, [good.bodies[0], Body("well", [0, 0, 1, 1], "VDDL")], good.ties),
        "not VSS": Reading(good.labels, [Body("substrate", [0, 0, 1, 1], None), good.bodies[1]], good.ties),
        "no well on VDD": Reading(good.labels, [good.bodies[0]], good.ties),
    }
    for what, reading in cases.items():
        assert any(what in f for f in ties.judge(reading, ports, tap)), what
    fill = taps.policy(FILL1)
    assert ties.judge(Reading(good.labels, [Body("well", [0, 0, 1, 1], None), Body("substrate", [0, 0, 1, 1], None)],
                              {"ntap": 0, "ptap": 0}), ports, fill) == []
    assert any("tapless cell with 2 ptap" in f for f in ties.judge(good, ports, fill))
    # a shifter's policy: both wells must be there
    assert any("no well on VDDL" in f for f in ties.judge(good, ports, taps.policy("kuls_wls_x1")))


def test_magic_reading_of_the_ties():
    ext = ('port "VDD" 3 0 0 1 1 m1\nport "VDDL" 5 0 0 1 1 m3\nport "VSS" 2 0 0 1 1 m1\n'
           'node "VDD" 0 1 0 0 m1 0\nsubstrate "VSS" 0 0 0 0 m1 0\n')
    ports = ["VDD", "VDDL", "VSS"]
    assert judge_ext(ext, ports, taps.policy(TAP)) == []
    floating = ext + 'node "w_n48_350#" 0 1 -48 350 nw 0\n'
    assert any("w_n48_350#" in f for f in judge_ext(floating, ports, taps.policy(TAP)))
    assert judge_ext(floating.replace('substrate "VSS"', 'substrate "sub!"'), ports, taps.policy(FILL1)) == []
    assert judge_ext(ext, ports, taps.policy(FILL1))                # a tapless cell with its substrate on VSS
    assert judge_ext(ext.replace('port "VDDL" 5 0 0 1 1 m3\n', ""), ports, taps.policy(TAP))


def test_lvs_reference_of_a_cell_without_devices(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT row VDD VDDL VSS\n*.PININFO VDD:B VDDL:B VSS:B\n.ENDS\n"
                   ".SUBCKT other a\nXu0 a b\n.ENDS\n")
    assert check_cdl(cdl, "row") == 0 and check_cdl(_cdl(TAP), TAP) == 0
    with pytest.raises(ValueError, match="no M device lines"):
        check_cdl(cdl, "other")


# ---------------------------------------------------------------------------------------------- DRC

# The row cells alone and in their abutment arrays, and the mixed row array below, pass the kit's DRC in CI's drc
# and drc-mixed steps (every cell, the same array builders); here the array's make-up is checked, and the failing
# and at-the-rule DRC cases of the tap run (test_tap_spacing_cut_fails_drc_and_at_the_rule_passes).
def test_row_array_holds_every_pair_with_each_fill_between(gds, work):
    cells = list(SHIFTERS) + list(ROW)
    name, path = build_row_mixed({c: gds[c] for c in cells}, work / "row_mixed")
    ly = db.Layout()
    ly.read(str(path))
    bl = ly.layer(189, 4)
    H, RH = nm(F.CELL_H), nm(F.ROW_H)
    rows: dict = {}
    kit: list = []
    for inst in ly.cell(name).each_inst():
        b = inst.cell.bbox_per_layer(bl).transformed(inst.trans)       # the placed PR boundary
        if inst.cell.name in cells:
            rows.setdefault(b.bottom, []).append((b.left, b.right, inst.cell.name))
        else:
            kit.append((b, inst.cell.name))
    for b, n in kit:                       # a kit fill in a row's slot: its bottom half stands for it
        if n == KIT_FILL and b.bottom % H == 0 and b.bottom in rows:
            rows[b.bottom].append((b.left, b.right, n))
    assert sorted(rows) == [k * H for k in range(10)]
    kit_y = {b.bottom for b, _ in kit}
    assert min(kit_y) == -RH and max(kit_y) == 10 * H                   # kit rows under and over the block
    want = {(a, b) for a in cells for b in cells if a != b}
    kinds: dict = {}
    for y, row in sorted(rows.items()):
        seq = [c for _, _, c in sorted(row)]
        r0 = (y // H) % 2 == 0                                          # R0/MY rows, MX/R180 rows above them
        if want <= set(zip(seq, seq[1:])):
            kinds.setdefault("abutted", set()).add(r0)
        for fill in FILLS + (KIT_FILL,):
            between = {(a, c) for a, b, c in zip(seq, seq[1:], seq[2:]) if b == fill}
            start = 0 if seq[0] == fill else 1                         # the kit fill also ends its rows
            if all(seq[i] == fill for i in range(start, len(seq), 2)) and want <= between:
                kinds.setdefault(fill, set()).add(r0)
        if set(seq) <= set(FILLS):
            kinds.setdefault("band", []).append(y // H)
        if seq[0] == seq[-1] == KIT_FILL:   # a row's end: nothing beyond the kit fills
            lo, hi = min(x for x, _, _ in row), max(x for _, x, _ in row)
            assert not [n for b, n in kit if y <= b.bottom < y + H and (b.left < lo or b.right > hi)], y
            kinds.setdefault("kit fill ends", set()).add(r0)
    assert kinds == {"abutted": {True, False}, FILL1: {True, False}, FILL2: {True, False},
                     KIT_FILL: {True, False}, "kit fill ends": {True, False}, "band": [6, 9]}, kinds
    assert {c for _, _, c in rows[6 * H]} == {FILL1} and {c for _, _, c in rows[9 * H]} <= set(FILLS)


def test_row_array_needs_the_fills(gds, work):
    with pytest.raises(RuntimeError, match="needs the fills"):
        build_row_mixed({c: gds[c] for c in SHIFTERS + (TAP,)}, work / "row_mixed_no_fill")


def test_tap_spacing_cut_fails_drc_and_at_the_rule_passes(gens, work, R):
    """The catalogue's spacing_cut of the tap (spacing_psd): the band's pSD grown one grid step toward the n-tap
    fails pSD.d1; grown to exactly the rule it is the tap itself, clean."""
    g = gens[TAP]
    d = damage.DAMAGES["spacing_psd"](g)
    assert d.damage["before"] == R.nm("pSD_d1") and d.damage["after"] == R.nm("pSD_d1") - 5
    res = run_drc(write_gds(d, work / "tap_psd_cut.gds", TAP), TAP, work / "drc_tap_psd_cut")
    assert res["merged"] and res["by_rule"].get("pSD.d1", 0) >= 1, res["by_rule"]
    at = damage.spacing_cut(g, "pSD", "pSD_d1", grid=0, other="Activ", other_net="VDD")
    assert at.damage["after"] == R.nm("pSD_d1")
    res = run_drc(write_gds(at, work / "tap_psd_at.gds", TAP), TAP, work / "drc_tap_psd_at")
    assert res["merged"] and res["violations"] == 0, res["by_rule"]
    # the tap has no poly and no two nets' Metal1 near each other: those spacing cuts do not apply
    for key in ("spacing_m1", "spacing_poly"):
        with pytest.raises(LayoutError, match="spacing to cut"):
            damage.DAMAGES[key](g)


# ---------------------------------------------------------------------------------------------- views

@pytest.mark.parametrize("cell,klass,flags", [(TAP, "CORE WELLTAP", ("false", "true")),
                                              (FILL1, "CORE SPACER", ("true", "false")),
                                              (FILL2, "CORE SPACER", ("true", "false"))])
def test_views_say_what_the_cell_is(cell, klass, flags):
    from kuls.views import liberty

    lef = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
    assert re.search(rf"^MACRO {cell}\n  CLASS {klass} ;", lef, re.M)
    assert re.findall(r"^  PIN (\w+)", lef, re.M) == ["VDD", "VDDL", "VSS"]
    lib = liberty.read(next((ROOT / "cells" / cell).glob(f"{cell}_typ_*.lib")))
    c = liberty.find_cell(lib, cell)
    assert (c.attr("is_filler_cell"), c.attr("is_tap_cell")) == flags
    assert not c.groups("pin") and [g.args[0] for g in c.groups("pg_pin")] == ["VDD", "VDDL", "VSS"]
    w, h = (float(x) for x in re.search(rf"MACRO {cell}\n.*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S).groups())
    assert float(c.attr("area")) == pytest.approx(w * h, abs=1e-9)
    leak = {g.attr("related_pg_pin"): float(g.attr("value")) for g in c.groups("leakage_power")}
    assert set(leak) == {"VDD", "VDDL"} and float(c.attr("cell_leakage_power")) == pytest.approx(sum(leak.values()))
    v = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    assert re.search(rf"module {cell} \(\n`ifdef USE_POWER_PINS\n    inout VDD,\n    inout VDDL,\n    inout VSS\n"
                     r"`endif\n\);\n  specify\n  endspecify\nendmodule", v)


def test_row_verilog_writer_refuses_a_liberty_with_a_signal_pin():
    from kuls.views import liberty, verilog

    text = next((ROOT / "cells" / TAP).glob(f"{TAP}_typ_*.lib")).read_text()
    bad = text.replace("    pg_pin (VDD) {", "    pin (A) {\n      direction : input;\n    }\n    pg_pin (VDD) {")
    assert liberty.find_cell(liberty.parse(bad), TAP).groups("pin")
    with pytest.raises(ValueError, match="signal pins"):
        verilog.write_verilog(bad, "x.lib", TAP)


def test_pinaccess_of_a_row_cell(tmp_path):
    """A row cell passes by blocking no Metal2 track; with a Metal2 OBS it fails, and a core cell without a signal
    pin fails too."""
    from kuls.signoff import pinaccess

    lef = ROOT / "cells" / FILL2 / f"{FILL2}.lef"
    res = pinaccess.run(lef, FILL2, sweep=False)
    assert res["pass"] and res["row_cell"] == {"class": "CORE SPACER", "metal2_tracks": 3, "blockers": []}
    text = lef.read_text()
    obs = text.replace("END kuls_fill_x2\n", "  OBS\n    LAYER Metal2 ;\n      RECT 0.38 2 0.58 5 ;\n  END\n"
                                             "END kuls_fill_x2\n")
    (tmp_path / "obs.lef").write_text(obs)
    res = pinaccess.run(tmp_path / "obs.lef", FILL2, sweep=False)
    assert not res["pass"] and "blocks Metal2" in res["error"]
    (tmp_path / "core.lef").write_text(text.replace("CLASS CORE SPACER", "CLASS CORE"))
    res = pinaccess.run(tmp_path / "core.lef", FILL2, sweep=False)
    assert not res["pass"] and "no row cell" in res["error"]


def test_lef_use_of_supply_pins_read_from_the_liberty(tmp_path):
    """A port on no transistor: its USE from the cell's Liberty pg_pins; a Liberty without the pg_pin leaves it
    unread, one with the wrong pg_type disagrees with the LEF."""
    import shutil

    from kuls.signoff import lefindep

    lef = (ROOT / "cells" / TAP / f"{TAP}.lef").read_text()
    assert lefindep.pins_vs_schematic(lef, TAP, _cdl(TAP)) == []
    d = tmp_path / TAP
    d.mkdir()
    shutil.copy(_cdl(TAP), d)
    lib = next((ROOT / "cells" / TAP).glob(f"{TAP}_typ_*.lib")).read_text()
    (d / f"{TAP}_typ.lib").write_text(lib.replace("pg_type : primary_ground;", "pg_type : primary_power;"))
    assert any("USE GROUND in the LEF, POWER by the schematic" in p
               for p in lefindep.pins_vs_schematic(lef, TAP, d / f"{TAP}.cdl"))
    (d / f"{TAP}_typ.lib").write_text(re.sub(r"pg_pin \(VSS\) \{[^}]*\}", "", lib))
    assert any("pin VSS: on no transistor" in p for p in lefindep.pins_vs_schematic(lef, TAP, d / f"{TAP}.cdl"))


def test_datasheet_and_report_put_the_kit_fills_beside(R):
    from kuls.views.datasheet import kit_fill_figures

    kit = kit_fill_figures()
    assert set(kit) == {"sg13g2_fill_1", "sg13g2_fill_2"}
    assert kit["sg13g2_fill_1"]["size"] == (0.48, 3.78) and kit["sg13g2_fill_2"]["area"] == pytest.approx(3.6288)
    for cell in ROW:
        ds = (ROOT / "cells" / cell / "datasheet.md").read_text()
        rep = (ROOT / "reports" / f"{cell}.md").read_text()
        for k in kit:
            assert f"| {k} |" in ds and f"| {k} |" in rep
        assert f"| {cell} | {SITES[cell] * 0.48:.2f} | 7.56 |" in rep


def test_row_cells_leave_the_pending_list():
    """Every view, damage kind and the block's use of the three row cells is built; what stays is the Liberty
    corners of issue 9."""
    from kuls.flow import catalogue

    left = {it.id for it in catalogue.items(ROOT) if it.cell in ROW and not it.built}
    assert left == {f"{k}/{c}/{n}" for c in ROW for k, n in
                    [("liberty", "typ"), ("liberty", "slow"), ("liberty", "fast")]}, left
