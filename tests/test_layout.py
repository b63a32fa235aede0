"""Layout generator: the frame, pins, wells and the CDL-driven sizes of kuls_tscwls_x1 (geometry checks; the
kit deck runs are in test_drc_lvs.py)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from kuls.layout import frame as F
from kuls.layout.cdl import read_cdl
from kuls.layout.gen import generate, nm, write_gds
from kuls.rules import load_rules

CELL = "kuls_tscwls_x1"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    g = generate(CELL)
    path = write_gds(g, tmp_path_factory.mktemp("layout") / f"{CELL}.gds", CELL)
    ly = db.Layout()
    ly.read(str(path))
    return g, ly, ly.cell(CELL)


def reg(ly, cell, ld):
    return db.Region(cell.begin_shapes_rec(ly.layer(*ld))).merged()


def texts(ly, cell, ld):
    out = {}
    for sh in cell.shapes(ly.layer(*ld)).each():
        if sh.is_text():
            out.setdefault(sh.text.string, []).append(sh.text.trans.disp)
    return out


def test_frame(built):
    g, ly, c = built
    L = load_rules().layers
    bnd = reg(ly, c, L["prBoundary.bnd"]).bbox()
    W = bnd.width()
    assert bnd.left == 0 and bnd.bottom == 0 and bnd.height() == nm(F.CELL_H)
    assert W % nm(F.SITE_W) == 0
    m1pin = reg(ly, c, L["Metal1.pin"])
    for y in (0, nm(F.ROW_H), nm(F.CELL_H)):
        rail = db.Box(0, y - nm(F.RAIL_W) // 2, W, y + nm(F.RAIL_W) // 2)
        assert (db.Region(rail) - m1pin).is_empty(), f"rail at y={y} not a full-width Metal1 pin"
    m3pin = reg(ly, c, L["Metal3.pin"])
    for y in F.VDDL_Y:
        stripe = db.Box(0, nm(y) - nm(F.VDDL_W) // 2, W, nm(y) + nm(F.VDDL_W) // 2)
        assert (db.Region(stripe) ^ (m3pin & db.Region(stripe.enlarged(0, 300)))).is_empty()
    assert m3pin.count() == 2
    t1 = texts(ly, c, L["Metal1.text"])
    assert {"A", "X", "VDD", "VSS"} <= set(t1)
    assert set(texts(ly, c, L["Metal3.text"])) == {"VDDL"}


def test_wells(built):
    g, ly, c = built
    R = load_rules()
    nwell = reg(ly, c, R.layers["NWell"])
    vddl = g.vddl_well
    vdd = nwell - db.Region(vddl)
    # VDDL well apart (>= NW.b1) from the VDD well and from a kit neighbour's well reaching into the cell
    assert vdd.separation_check(db.Region(vddl), R.nm("NW_b1")).is_empty()
    neighbour = db.Region(db.Box(-1000, nm(F.NW_LO), nm(F.KIT_NW_REACH), nm(F.NW_HI)))
    assert neighbour.separation_check(db.Region(vddl), R.nm("NW_b1")).is_empty()
    right = db.Region(db.Box(g.width - nm(F.KIT_NW_REACH), nm(F.NW_LO), g.width + 1000, nm(F.NW_HI)))
    assert right.separation_check(db.Region(vddl), R.nm("NW_b1")).is_empty()
    # VDD well band where the PMOS sit, out to the kit's overhang beyond the right edge
    band = vdd.bbox()
    assert band.bottom == nm(F.NW_LO) and band.top == nm(F.NW_HI)
    assert band.right == g.width + nm(F.NW_OVER_EDGE)


def access_points(ly, c, net, R, W):
    """On-grid Metal2 access points of a Metal1 pin: a Via1 (with Metal1 enclosure, endcap one way) fits in the
    pin and a router's Metal2 landing keeps Metal2 spacing from the cell's own Metal2."""
    L = R.layers
    pin = db.Region()
    for sh in c.shapes(ly.layer(*L["Metal1.pin"])).each():
        pin.insert(sh.polygon)
    tx = texts(ly, c, L["Metal1.text"])[net][0]
    pin = pin.merged().interacting(db.Region(db.Box(tx.x - 1, tx.y - 1, tx.x + 1, tx.y + 1)))
    m2 = reg(ly, c, L["Metal2"])
    v = R.nm("V1_a") // 2
    pts = []
    for k in range(0, W // nm(F.M2_PITCH) + 1):
        for j in range(0, nm(F.CELL_H) // nm(F.M1_PITCH) + 1):
            x, y = k * nm(F.M2_PITCH), j * nm(F.M1_PITCH)
            encl = [db.Box(x - v - R.nm("V1_c"), y - v - R.nm("V1_c1"), x + v + R.nm("V1_c"), y + v + R.nm("V1_c1")),
                    db.Box(x - v - R.nm("V1_c1"), y - v - R.nm("V1_c"), x + v + R.nm("V1_c1"), y + v + R.nm("V1_c"))]
            if not any((db.Region(b) - pin).is_empty() for b in encl):
                continue
            land = db.Box(x - v - R.nm("Mn_c"), y - v - R.nm("M2_c1"), x + v + R.nm("Mn_c"), y + v + R.nm("M2_c1"))
            if m2.interacting(db.Region(land.enlarged(R.nm("Mn_b") - 1, R.nm("Mn_b") - 1))).count():
                continue
            pts.append((x, y))
    return pts


@pytest.mark.parametrize("net", ["A", "X"])
def test_signal_pin_access(built, net):
    g, ly, c = built
    R = load_rules()
    pts = access_points(ly, c, net, R, g.width)
    assert len(pts) >= 2, f"pin {net}: on-grid Metal2 access points {pts}"
    # signal pins on Metal1 only
    for lay in ("Metal2.pin", "Metal3.pin"):
        t = texts(ly, c, R.layers[lay.split(".")[0] + ".text"])
        assert net not in t


def test_sizes_follow_the_cdl(tmp_path):
    """The generator takes W/L/ng from the CDL: a wider MB2N in the CDL gives a wider gate in the layout."""
    src = ROOT / "cells" / CELL / f"{CELL}.cdl"
    base = read_cdl(src, CELL).devices["MB2N"]
    text = src.read_text()
    line = next(l for l in text.splitlines() if l.split()[:1] and l.split()[0].endswith("MB2N"))
    new_w = round(base.w - 0.14, 3)
    changed = text.replace(line, " ".join(t if not t.lower().startswith("w=") else f"w={new_w}u"
                                          for t in line.split()))
    cdl2 = tmp_path / "changed.cdl"
    cdl2.write_text(changed)
    R = load_rules()

    def gate_area(gen, dev):
        fs = [f for f in gen.fingers if f.dev == dev]
        acts = gen.region("Activ")
        poly = gen.region("GatPoly")
        box = db.Region()
        for f in fs:
            box.insert(db.Box(f.gx - f.l // 2, f.ylo, f.gx + f.l // 2, f.yhi))
        return (acts & poly & box).area()

    g1 = generate(CELL)
    g2 = generate(CELL, cdl2)
    a1, a2 = gate_area(g1, "MB2N"), gate_area(g2, "MB2N")
    assert a1 == round(base.w * 1000) * round(base.l * 1000)
    assert a2 == round(new_w * 1000) * round(base.l * 1000)


@pytest.mark.parametrize("net", ["A", "X"])
def test_signal_pin_two_metal2_tracks(built, net):
    """Each signal pin is reachable from two different Metal2 tracks (not only several points on one)."""
    g, ly, c = built
    pts = access_points(ly, c, net, load_rules(), g.width)
    assert len({x for x, _ in pts}) >= 2, f"pin {net}: access points {pts} on one Metal2 track"


def _numbers(obj):
    """Every number held in a stick (dataclasses, tuples), with its path."""
    import dataclasses
    if isinstance(obj, bool) or obj is None or isinstance(obj, str):
        return []
    if isinstance(obj, (int, float)):
        return [obj]
    if dataclasses.is_dataclass(obj):
        return [n for f in dataclasses.fields(obj) for n in _numbers(getattr(obj, f.name))]
    if isinstance(obj, (tuple, list)):
        return [n for o in obj for n in _numbers(o)]
    raise TypeError(type(obj))


def test_stick_holds_integer_tracks_only():
    from kuls.layout.gen import load_stick
    nums = _numbers(load_stick(CELL))
    assert nums, "the stick holds no track at all"
    assert all(isinstance(n, int) for n in nums), [n for n in nums if not isinstance(n, int)]


def test_fractional_track_refused():
    import dataclasses
    from kuls.layout.gen import Gen, LayoutError, default_cdl, load_stick
    s = load_stick(CELL)
    devs = read_cdl(default_cdl(CELL), CELL).devices
    R = load_rules()
    bad_route = dataclasses.replace(s, routes=s.routes[:1] + (dataclasses.replace(
        s.routes[0], points=(s.routes[0].points[0], (s.routes[0].points[1][0], 4.05))),) + s.routes[1:])
    with pytest.raises(LayoutError, match="integer track"):
        Gen(bad_route, devs, R).build()
    gates = tuple(dataclasses.replace(gt, y=14.31) if gt.device == "MB1P" else gt for gt in s.gates)
    with pytest.raises(LayoutError, match="integer track"):
        Gen(dataclasses.replace(s, gates=gates), devs, R).build()


def test_width_in_sites():
    """The width is the fewest sites the devices fit in plus the stick's extra sites; a fixed width one site
    short of the devices is refused, exactly enough is taken."""
    import dataclasses
    from kuls.layout.gen import Gen, LayoutError, default_cdl, load_stick
    s = load_stick(CELL)
    devs = read_cdl(default_cdl(CELL), CELL).devices
    R = load_rules()
    site = nm(F.SITE_W)
    fits = Gen(dataclasses.replace(s, extra_sites=0), devs, R).build().width // site
    assert Gen(s, devs, R).build().width // site == fits + s.extra_sites
    assert Gen(dataclasses.replace(s, width_sites=fits), devs, R).build().width == fits * site
    with pytest.raises(LayoutError, match="need"):
        Gen(dataclasses.replace(s, width_sites=fits - 1), devs, R).build()


def test_symbolic_positions_follow_the_rules(built):
    """The stick's symbolic positions resolve to the rule distances they name."""
    g, ly, c = built
    R = load_rules()
    # "NBR_WELL+": the VDDL well's left edge NW.b1 from a kit neighbour's well reaching KIT_NW_REACH into the cell
    assert g.vddl_well.left == nm(F.KIT_NW_REACH) + R.nm("NW_b1")
    # "VDDL_WELL+": the VDD well starts exactly NW.b1 right of the VDDL well
    assert g.vdd_well_left == g.vddl_well.right + R.nm("NW_b1")
    # "MI2N.D+": MC6's drain column is a diffusion break (Act.b plus each island's Activ beyond its column) right
    # of MI2N's drain column, and the two Activ islands are exactly Act.b apart
    enc = R.nm("Cnt_a") // 2 + R.nm("Cnt_c")
    x0, x1 = g.term_cols("MI2N.D")[0].x, g.term_cols("MC6.D")[0].x
    assert x1 - x0 == R.nm("Act_b") + 2 * enc
    left = max(b.right for row, b in g.acts if row == "NB" and b.left < x0 < b.right)
    right = min(b.left for row, b in g.acts if row == "NB" and b.left < x1 < b.right)
    assert right - left == R.nm("Act_b")
    # "via:-2": pin A's Metal1 ends V1.c1 beyond a Via1 on the Metal2 track two left of its contact's nearest
    pin_a = g.region("Metal1", "A").merged().bbox()
    k = round(g.pads["MI1N"].x / nm(F.M2_PITCH)) - 2
    assert pin_a.left == k * nm(F.M2_PITCH) - R.nm("V1_a") // 2 - R.nm("V1_c1")
    # y "=": VINB's run holds one height from MI1's drains to MC1's gate contact
    run = [pts for n, ly_, pts in g.wires if n == "VINB" and ly_ == "M1" and len(pts) == 3]
    assert run and len({y for _, y in run[0]}) == 1


def test_kit_nwell_reach_is_the_kits_farthest():
    """KIT_NW_REACH is what the kit's cells really do: no kit cell's NWell reaches farther beyond its boundary
    (a VDDL well placed from a smaller figure would break NW.b1 beside that cell), and some cell reaches exactly
    that far (a larger figure would waste width)."""
    from kuls.layout.array import kit_nwell_reach
    reach = kit_nwell_reach()
    worst = max(max(v) for v in reach.values())
    assert worst == nm(F.KIT_NW_REACH)
    assert nm(F.NW_OVER_EDGE) <= worst
