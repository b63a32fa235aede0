"""LVS through Magic extraction and Netgen (kit magicrc and netgen setup) on kuls_tscwls_x1, and the pin-shape gate.

Every case really runs Magic and Netgen. The clean cell matches its Hdl21 SPICE; each damaged copy that LVS
must catch (a node's only contact removed, the VOB -> MC5 feedback cut, MC5's gate tied to VSS, the core inputs
VIN/VINB exchanged at MC2/MC1, an inner node cut) mismatches it and matches the SPICE rewired as the damage says
(the mismatch is the damage, not an accidental short or open), while a DRC-only damage (a spacing cut) still
matches. Netgen's own limits, on every shifter: a schematic width
or length one grid step past the kit setup's 1 % tolerance, on either side, fails on a property error, the
farthest grid value inside it passes; the finger count (ng) is not compared, the total width is. Every exchange
of two ports on the subckt line fails (the interface order, kuls.signoff.ports). Pin shapes: two touching rectangles pass, the same area as one L polygon fails
the GDS check, the LEF writer and Magic (which drops the port).
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import klayout.db as db
import pytest

from kuls.layout import damage
from kuls.layout.cdl import read_subckt
from kuls.layout.gen import generate, write_gds
from kuls.signoff.lvs_magic import judge, mos_tolerance, run_lvs_magic, subckt_names
from kuls.views import lef as lefw

CELL = "kuls_tscwls_x1"
ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
SPICE = ROOT / "cells" / CELL / f"{CELL}.spice"
M1, M1P, M1T = (8, 0), (8, 2), (8, 25)


@pytest.fixture(scope="module")
def gen():
    return generate(CELL, CDL)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("lvs_magic")


@pytest.fixture(scope="module")
def cell_gds(gen, work):
    return write_gds(gen, work / f"{CELL}.gds", CELL)


@pytest.fixture(scope="module")
def clean(cell_gds, work):
    return run_lvs_magic(cell_gds, SPICE, CELL, work / "clean")


def _ports(spice: Path, top: str) -> set:
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\s*\.subckt\s+{top}\s+([^\n]*)", text, re.I | re.M)
    return {t for t in m.group(1).split() if "=" not in t}


# ------------------------------------------------------------------------------------------ the clean cell
def test_clean_cell_matches(clean):
    assert clean["verdict"] == "match" and clean["match"], clean["reasons"]
    assert clean["pin_shape_faults"] == []
    assert clean["netgen"]["final_result"].startswith("Circuits match uniquely.")
    # Magic made a port of every schematic port (the L-shaped X pin used to be lost)
    assert _ports(Path(clean["magic"]["spice"]), CELL) == _ports(SPICE, CELL)


def test_clean_cell_pins_are_rectangles_and_the_lef_agrees(cell_gds):
    """Every pin-purpose shape in the GDS is a rectangle; each signal pin's LEF PORT is exactly its GDS pin
    rectangles (read from the GDS, grouped by the label they carry)."""
    assert lefw.pin_shape_faults(cell_gds, CELL) == []
    ly = db.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(CELL)
    boxes = [s.box for s in c.shapes(ly.find_layer(*M1P)).each() if s.is_box()]
    assert len(boxes) == c.shapes(ly.find_layer(*M1P)).size()
    merged = db.Region(boxes).merged()
    macro = lefw.parse_lef(lefw.generate(cell_gds, CELL, cdl=CDL))[CELL]
    signal = [n for n, p in macro.pins.items() if p["use"] == "SIGNAL"]
    assert signal
    for s in c.shapes(ly.find_layer(*M1T)).each():
        name = s.text.string
        if name not in signal:
            continue
        pt = db.Region(db.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1))
        island = merged.interacting(pt)
        mine = sorted((b.left, b.bottom, b.right, b.top) for b in boxes if island.interacting(db.Region(b)).count())
        port = sorted(tuple(int(round(v * 1000)) for v in r) for r in macro.pins[name]["layers"]["Metal1"])
        assert mine and port == mine, name
        signal.remove(name)
    assert signal == [], f"signal pins without a label on Metal1: {signal}"


# ---------------------------------------------------------------------------------- damaged copies: mismatch
@pytest.mark.parametrize("kind", ["no_contact", "feedback_cut", "feedback_cut_vss", "inputs_swapped", "node_cut"])
def test_damaged_copies_fail(gen, work, kind):
    d = damage.DAMAGES[kind](gen)
    path = write_gds(d, work / f"{kind}.gds", CELL)
    res = run_lvs_magic(path, SPICE, CELL, work / f"dmg_{kind}")
    assert res["pin_shape_faults"] == []          # Netgen, not the pin gate, finds these
    assert res["magic"]["ok"]
    assert res["netgen_verdict"] == "mismatch" and res["verdict"] == "mismatch", (kind, d.notes[-1], res)
    assert not res["netgen"]["final_result"].startswith("Circuits match uniquely.")
    ref = work / f"{kind}_ref.spice"
    ref.write_text(damage.rewired_reference(SPICE.read_text(), d.damage["rewired"]))
    res = run_lvs_magic(path, ref, CELL, work / f"dmg_{kind}_ref")
    assert res["verdict"] == "match", (kind, d.damage["rewired"], res["reasons"])
    assert res["netgen"]["final_result"].startswith("Circuits match uniquely.")


# the other shifters' damaged copies through Magic/Netgen too (their families' kinds: WLS has no feedback wire)
OTHER_DAMAGES = [("kuls_tscwls_x2", k) for k in ("no_contact", "feedback_cut", "inputs_swapped", "node_cut")] + \
                [("kuls_wls_x1", k) for k in ("no_contact", "inputs_swapped", "node_cut")]


@pytest.mark.parametrize("cell,kind", OTHER_DAMAGES)
def test_damaged_copies_of_every_shifter_fail(tmp_path, cell, kind):
    spice = ROOT / "cells" / cell / f"{cell}.spice"
    g = generate(cell, ROOT / "cells" / cell / f"{cell}.cdl")
    clean = run_lvs_magic(write_gds(g, tmp_path / f"{cell}.gds", cell), spice, cell, tmp_path / "clean")
    assert clean["verdict"] == "match", clean["reasons"]
    d = damage.DAMAGES[kind](g)
    path = write_gds(d, tmp_path / f"{kind}.gds", cell)
    res = run_lvs_magic(path, spice, cell, tmp_path / f"dmg_{kind}")
    assert res["magic"]["ok"] and res["pin_shape_faults"] == []
    assert res["verdict"] == "mismatch", (cell, kind, d.notes[-1], res["reasons"])
    ref = tmp_path / f"{kind}_ref.spice"
    ref.write_text(damage.rewired_reference(spice.read_text(), d.damage["rewired"]))
    res = run_lvs_magic(path, ref, cell, tmp_path / f"dmg_{kind}_ref")
    assert res["verdict"] == "match", (cell, kind, d.damage["rewired"], res["reasons"])


def test_drc_only_damage_still_matches(gen, work):
    """A spacing cut changes no connection: the mismatches above come from connectivity, not from any edit."""
    d = damage.DAMAGES["spacing_m1"](gen)
    path = write_gds(d, work / "spacing_m1.gds", CELL)
    res = run_lvs_magic(path, SPICE, CELL, work / "dmg_spacing_m1")
    assert res["verdict"] == "match", res["reasons"]


# -------------------------------------------------------------------------- Netgen's property comparison
def _device_lines(text: str):
    """(start, end) spans of the X device instances of the SPICE text (continuations included)."""
    return [m.span() for m in re.finditer(r"^x\S+\n(?:\+[^\n]*\n)+", text, re.I | re.M)]


def _edit_first_device(text: str, key: str, fn) -> str:
    a, b = _device_lines(text)[0]
    dev = text[a:b]
    new = re.sub(rf"\b{key}='?([0-9.eE+-]+)(u?)'?", lambda m: f"{key}='{fn(float(m.group(1)))}{m.group(2)}'", dev)
    assert new != dev
    return text[:a] + new + text[b:]


def _size_cases():
    """(cell, device, key, side, value, verdict) about the kit setup's MOS tolerance, for every shifter: the grid
    value farthest inside it each side matches, the first one past it mismatches; on the first device whose side
    has an unambiguous pair (a side whose limit falls on a grid value has none: kuls.layout.damage.past_tolerance)."""
    tol = mos_tolerance()
    out = []
    for cell in ("kuls_tscwls_x1", "kuls_tscwls_x2", "kuls_wls_x1"):
        text = (ROOT / "cells" / cell / f"{cell}.spice").read_text()
        for key in ("w", "l"):
            for side in ("low", "high"):
                for name, _, _ in read_subckt(text, cell)[1]:
                    dev = name[1:]
                    b = damage.past_tolerance(damage.size(text, dev, key), tol[key])
                    if b[f"{side}_past"] is not None:
                        out.append((cell, dev, key, side, b[f"{side}_past"], "mismatch"))
                        if b[f"{side}_within"] != damage.size(text, dev, key):
                            out.append((cell, dev, key, side, b[f"{side}_within"], "match"))
                        break
    return out


@pytest.mark.parametrize("cell,dev,key,side,value,verdict", _size_cases())
def test_schematic_size_tolerance(tmp_path, cell, dev, key, side, value, verdict):
    """A schematic W or L one grid step past the kit setup's tolerance (1 %) on either side fails on a property
    error; the farthest grid value inside it matches."""
    spice = ROOT / "cells" / cell / f"{cell}.spice"
    gds = write_gds(generate(cell, ROOT / "cells" / cell / f"{cell}.cdl"), tmp_path / f"{cell}.gds", cell)
    ref = tmp_path / "ref.spice"
    ref.write_text(damage.resize(spice.read_text(), dev, key, value))
    res = run_lvs_magic(gds, ref, cell, tmp_path / "prop")
    assert res["verdict"] == verdict, (dev, key, value, res["reasons"])
    if verdict == "mismatch":
        # the topology matches: it is the property error that fails it
        assert res["netgen"]["final_result"].startswith("Circuits match uniquely.")
        assert any("Property errors" in r for r in res["reasons"]), res["reasons"]


def test_size_cases_cover_both_sides_of_w_and_l():
    cases = _size_cases()
    for cell in ("kuls_tscwls_x1", "kuls_tscwls_x2", "kuls_wls_x1"):
        for key in ("w", "l"):
            for side in ("low", "high"):
                assert any(c[:1] == (cell,) and c[2:4] == (key, side) and c[5] == "mismatch" for c in cases)
        assert any(c[0] == cell and c[5] == "match" for c in cases)


# ------------------------------------------------------------------ the subckt line: ports exchanged fail
@pytest.mark.parametrize("cell", ["kuls_tscwls_x1", "kuls_tscwls_x2", "kuls_wls_x1", "kuls_tap", "kuls_fill_x1",
                                  "kuls_fill_x2"])
def test_ports_exchanged_fail(tmp_path, cell):
    """Every exchange of two ports on the SPICE's subckt line (devices untouched) is a mismatch: Netgen (or, for
    a cell without devices, Magic's extraction) pairs pins by name; the interface order read from Magic's
    extraction does not."""
    spice = ROOT / "cells" / cell / f"{cell}.spice"
    gds = write_gds(generate(cell, ROOT / "cells" / cell / f"{cell}.cdl"), tmp_path / f"{cell}.gds", cell)
    names = read_subckt(spice.read_text(), cell)[0]
    pairs = list(itertools.combinations(names, 2))
    if cell != CELL:
        pairs = pairs[:1] + pairs[-1:]      # the central cell every pair, the others a signal and a supply pair
    for a, b in pairs:
        ref = tmp_path / f"swap_{a}_{b}.spice"
        ref.write_text(damage.swap_ports(spice.read_text(), cell, a, b))
        res = run_lvs_magic(gds, ref, cell, tmp_path / f"swap_{a}_{b}")
        assert res["verdict"] == "mismatch", (a, b, res["reasons"])
        assert any("interface order" in r and f"{a} at" in r and f"{b} at" in r for r in res["reasons"]), res["reasons"]


def test_finger_count_is_not_compared(cell_gds, work):
    """ng is deleted by the kit setup; parallel fingers merge with their widths added. A schematic ng that
    differs from the drawn finger count still matches while the total width agrees."""
    ref = work / "ref_ng.spice"
    ref.write_text(_edit_first_device(SPICE.read_text(), "ng", lambda v: int(v) + 1))
    res = run_lvs_magic(cell_gds, ref, CELL, work / "prop_ng")
    assert res["verdict"] == "match", res["reasons"]


# ------------------------------------------------------------------------------------- the pin-shape gate
def _l_cell(path: Path, as_polygon: bool) -> Path:
    """A pin made of two touching rectangles (an L), drawn as two boxes or as their union, one polygon."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("lpin")
    a, b = db.Box(0, 0, 260, 2000), db.Box(260, 1740, 800, 2000)
    for box in (a, b):
        c.shapes(ly.layer(*M1)).insert(box)
    if as_polygon:
        c.shapes(ly.layer(*M1P)).insert(db.Region([a, b]).merged()[0])
    else:
        for box in (a, b):
            c.shapes(ly.layer(*M1P)).insert(box)
    c.shapes(ly.layer(*M1T)).insert(db.Text("A", db.Trans(130, 1000)))
    ly.write(str(path))
    return path


def test_pin_check_two_rectangles_pass_one_l_polygon_fails(tmp_path):
    assert lefw.pin_shape_faults(_l_cell(tmp_path / "two.gds", False), "lpin") == []
    faults = lefw.pin_shape_faults(_l_cell(tmp_path / "ell.gds", True), "lpin")
    assert len(faults) == 1 and "Metal1.pin" in faults[0] and "6 points" in faults[0], faults


def _pin_variant(cell_gds: Path, gen, out: Path, as_polygon: bool) -> Path:
    """The clean cell with one signal pin's labelled rectangle R replaced by two touching rectangles inside R
    (R less its upper right corner), as two boxes or merged into one L polygon. The drawn metal is unchanged, so
    the two-box copy is as good as the cell. The label stays in the lower, full-width piece: Magic keeps the port
    of an L polygon only when the label sits in its topmost piece (measured with 8.3.629)."""
    ly = db.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(CELL)
    name = next(n for n, _ in gen.s.pins)
    lbl = next(s.text for s in c.shapes(ly.find_layer(*M1T)).each() if s.text.string == name)
    pins = c.shapes(ly.find_layer(*M1P))
    sh = next(s for s in pins.each() if s.is_box() and s.box.contains(db.Point(lbl.x, lbl.y)))
    r = sh.box
    g = 5
    assert r.bottom < lbl.y < r.top - 2 * g, "the generator labels a pin inside its shape"
    ym = (lbl.y + r.top + g) // 2 // g * g               # above the label, on the grid
    xm = (r.left + r.right) // 2 // g * g
    full = db.Box(r.left, r.bottom, r.right, ym)
    part = db.Box(r.left, ym, xm, r.top)
    assert full.contains(db.Point(lbl.x, lbl.y)) and lbl.y < ym < r.top and r.left < xm < r.right
    pins.erase(sh)
    if as_polygon:
        ell = db.Region([full, part]).merged()
        assert ell.count() == 1 and not ell[0].is_box()
        pins.insert(ell[0])
    else:
        pins.insert(full)
        pins.insert(part)
    ly.write(str(out))
    return out


def test_cell_pin_as_two_rectangles_passes(cell_gds, gen, work):
    path = _pin_variant(cell_gds, gen, work / "pin_two.gds", False)
    assert lefw.pin_shape_faults(path, CELL) == []
    lefw.generate(path, CELL, cdl=CDL)                  # the LEF writer takes it
    res = run_lvs_magic(path, SPICE, CELL, work / "pin_two")
    assert res["verdict"] == "match", res["reasons"]


def test_cell_pin_as_one_l_polygon_fails(cell_gds, gen, work):
    path = _pin_variant(cell_gds, gen, work / "pin_ell.gds", True)
    assert len(lefw.pin_shape_faults(path, CELL)) == 1
    with pytest.raises(lefw.LefError, match="not a rectangle"):
        lefw.generate(path, CELL, cdl=CDL)
    res = run_lvs_magic(path, SPICE, CELL, work / "pin_ell")
    assert res["verdict"] == "mismatch"
    # Magic itself lost the port: Netgen fails the pin matching, not only our gate
    assert res["netgen_verdict"] == "mismatch", res["netgen"]
    assert _ports(Path(res["magic"]["spice"]), CELL) < _ports(SPICE, CELL)


# ------------------------------------------------------------------------------------ verdict and failures
GOOD = """Netlists match uniquely.
Cell pin lists are equivalent.

Final result: Circuits match uniquely.
."""


def test_verdict_text():
    assert judge(GOOD) == ("match", [])
    v, why = judge(GOOD.replace("Circuits match uniquely.\n.", "Circuits match uniquely.\nProperty errors were found."))
    assert v == "mismatch" and why
    assert judge("Netlists match uniquely with port errors.\n\nFinal result: Top level cell failed pin matching.")[0] \
        == "mismatch"
    assert judge("Final result: Netlists do not match.")[0] == "mismatch"
    assert judge("Final result: Circuits match with 2 symmetries.")[0] == "mismatch"
    assert judge("Netgen 1.5 ... LVS Done.")[0] == "error"


def test_verdict_json_must_agree():
    top = CELL
    ok = [{"name": [top, top], "devices": [[["p", 1]], [["p", 1]]], "nets": [3, 3], "badnets": [],
           "badelements": [], "pins": [["A", "X"], ["X", "A"]]}]
    assert judge(GOOD, ok, top) == ("match", [])
    bad = [dict(ok[0], properties=[[["p:1", [["w", "1e-6"]]], ["p:M1", [["w", "2e-6"]]]]])]
    assert judge(GOOD, bad, top)[0] == "mismatch"
    assert judge(GOOD, [dict(ok[0], pins=[["A"], ["A", "X"]])], top)[0] == "mismatch"
    assert judge(GOOD, [], top)[0] == "mismatch"


def test_cell_missing_from_gds_is_an_error(gen, work):
    path = write_gds(gen, work / "renamed.gds", "not_the_cell")
    res = run_lvs_magic(path, SPICE, CELL, work / "renamed")
    assert res["verdict"] == "error" and not res["match"], res
    with pytest.raises(ValueError, match="no .subckt"):
        run_lvs_magic(path, SPICE, "not_the_cell", work / "renamed2")


def test_reference_is_the_x_style_spice():
    assert subckt_names(SPICE) == [CELL]
    assert re.search(r"^x\S+\n\+.*\n\+\s*sg13_lv_(n|p)mos", SPICE.read_text(), re.I | re.M)
