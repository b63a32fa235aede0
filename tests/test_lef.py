"""LEF writer and LEF check: the writer reproduces the kit's own LEF of sg13g2_inv_1 from the kit GDS; on a
stand-in of our cell (tests/cases/lef_standin.py) it gives the frame's pins; the check passes the unchanged
LEF and fails damaged copies (a pin rectangle one 0.005 um grid step off its metal, a larger move, a wrong
SIZE); the committed LEF of each cell passes against the built GDS.
The independent readings (kuls.signoff.lefindep) are first held against the kit (its CDL, GDS and LEF, every
cell), then must pass the committed LEF, fail copies just past each limit (DIRECTION/USE, a 5 nm OBS or PORT
edge, an antenna area 0.00005 um2 past its value) and catch every damaged writer of tests/cases/view_damage.py
that the regeneration comparison lets through."""
from __future__ import annotations

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from kuls.signoff import lefcheck, lefindep
from kuls.views import lef as lefw

ROOT = Path(__file__).resolve().parents[1]
KIT = lefw.pdk_root() / "libs.ref/sg13g2_stdcell"
CELLS = ["kuls_tscwls_x1"]


def _load_case(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests/cases" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _standin_module():
    spec = importlib.util.spec_from_file_location("lef_standin", ROOT / "tests/cases/lef_standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    d = tmp_path_factory.mktemp("lef")
    gds = _standin_module().write(d / "standin.gds")
    text = lefw.generate(gds, "kuls_tscwls_x1")
    lef = d / "standin.lef"
    lef.write_text(text)
    return gds, lef, text


def _region(rects):
    import klayout.db as db
    r = db.Region()
    for x in rects:
        r.insert(db.Box(*[int(round(v * 1000)) for v in x]))
    return r.merged()


def test_writer_reproduces_kit_inv_1():
    text = lefw.generate(KIT / "gds/sg13g2_stdcell.gds", "sg13g2_inv_1")
    ours = lefw.parse_lef(text)["sg13g2_inv_1"]
    kit = lefw.parse_lef((KIT / "lef/sg13g2_stdcell.lef").read_text())["sg13g2_inv_1"]
    assert ours.size == kit.size == (1.44, 3.78)
    assert set(ours.pins) == set(kit.pins) == {"A", "Y", "VDD", "VSS"}
    for name in kit.pins:
        assert ours.pins[name]["direction"] in (kit.pins[name]["direction"], "INOUT")
        assert ours.pins[name]["use"] == kit.pins[name]["use"]
        assert set(ours.pins[name]["layers"]) == set(kit.pins[name]["layers"]) == {"Metal1"}
        a, b = _region(ours.pins[name]["layers"]["Metal1"]), _region(kit.pins[name]["layers"]["Metal1"])
        assert (a ^ b).is_empty(), name
    # the kit's antenna figures, found here by connectivity
    assert "ANTENNAGATEAREA 0.2418 LAYER Metal1" in text
    assert "ANTENNADIFFAREA 0.6324 LAYER Metal1" in text


def test_standin_lef_has_the_frame_pins(standin):
    gds, lef, text = standin
    m = lefw.parse_lef(text)["kuls_tscwls_x1"]
    assert m.size == (9.6, 7.56) and m.site == "kuls_dh"
    assert text.count("SITE kuls_dh\n") == 1 and "SIZE 0.48 BY 7.56" in text and "SYMMETRY X Y" in text
    want = {"A": ("INPUT", "SIGNAL", "Metal1"), "X": ("OUTPUT", "SIGNAL", "Metal1"),
            "VDD": ("INOUT", "POWER", "Metal1"), "VSS": ("INOUT", "GROUND", "Metal1"),
            "VDDL": ("INOUT", "POWER", "Metal3")}
    for name, (d, u, lay) in want.items():
        p = m.pins[name]
        assert (p["direction"], p["use"], list(p["layers"])) == (d, u, [lay]), name
    assert sorted(m.pins["VDDL"]["layers"]["Metal3"]) == [(0, 1.69, 9.6, 2.09), (0, 5.47, 9.6, 5.87)]
    assert (0, -0.22, 9.6, 0.22) in m.pins["VSS"]["layers"]["Metal1"]
    assert (0, 7.34, 9.6, 7.78) in m.pins["VSS"]["layers"]["Metal1"]
    # internal wiring (Metal1 islands, Via1, Metal2) is OBS; no via in a PORT
    assert set(m.obs) == {"Metal1", "Via1", "Metal2"} and len(m.obs["Via1"]) == 2
    assert "ANTENNAGATEAREA 0.169 LAYER Metal1" in text and "ANTENNADIFFAREA 0.776 LAYER Metal1" in text
    pins = _region([r for p in m.pins.values() for r in p["layers"].get("Metal1", [])])
    assert (pins & _region(m.obs["Metal1"])).is_empty()


def test_writer_is_deterministic(standin):
    gds, lef, text = standin
    assert lefw.generate(gds, "kuls_tscwls_x1") == text


def test_lefcheck_passes_unchanged(standin):
    gds, lef, text = standin
    assert lefcheck.check_geometry(text, gds, "kuls_tscwls_x1") == []
    assert lefcheck.check_regen(text, gds, "kuls_tscwls_x1") == []
    cdl = lef.parent / "standin.cdl"
    cdl.write_text(STANDIN_CDL)
    args = [sys.executable, "-m", "kuls.signoff.lefcheck", "--lef", str(lef), "--gds", str(gds),
            "--cell", "kuls_tscwls_x1"]
    assert subprocess.call(args + ["--cdl", str(cdl)], cwd=ROOT, stdout=subprocess.DEVNULL) == 0
    # without a schematic the DIRECTION/USE reading cannot be made: that is a failure, not a skip
    assert subprocess.call(args, cwd=ROOT, stdout=subprocess.DEVNULL) == 1


# the stand-in's ports as the frame has them: directions in PININFO, supplies on MOS bodies
STANDIN_CDL = """.SUBCKT kuls_tscwls_x1 A X VDD VDDL VSS
*.PININFO A:I X:O VDD:B VDDL:B VSS:B
MP1 n1 A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
MP2 X n1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ENDS
"""


def _move(text: str, pin: str, dx: float, dy: float, cell: str = "kuls_tscwls_x1") -> str:
    """Move the pin's rectangle that reaches furthest in the direction (dx, dy) by (dx, dy)."""
    m = lefw.parse_lef(text)[cell]
    rects = m.pins[pin]["layers"]["Metal1"]
    key = (lambda r: r[2]) if dx > 0 else (lambda r: -r[0]) if dx < 0 else (lambda r: r[3]) if dy > 0 else (lambda r: -r[1])
    r = max(rects, key=key)
    old = "RECT " + " ".join(lefw.um(int(round(v * 1000))) for v in r) + " ;"
    new = "RECT " + " ".join(lefw.um(int(round(v * 1000))) for v in (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)) + " ;"
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("pin,dx,dy", [("A", 0.005, 0), ("A", -0.005, 0), ("A", 0, 0.005), ("X", 0, -0.005),
                                       ("X", 0.005, 0), ("VSS", 0.005, 0), ("VDD", 0, 0.005),
                                       ("A", 0.5, 0), ("X", -2.0, 0)])
def test_lefcheck_fails_pin_moved_off_its_metal(standin, pin, dx, dy):
    gds, lef, text = standin
    bad = _move(text, pin, dx, dy)
    geo = lefcheck.check_geometry(bad, gds, "kuls_tscwls_x1")
    assert any(f.startswith(f"pin {pin}:") and "not covered" in f for f in geo), geo
    assert lefcheck.check_regen(bad, gds, "kuls_tscwls_x1")


def test_lefcheck_fails_pin_moved_onto_another_net(standin):
    gds, lef, text = standin
    bad = text.replace("RECT 8.52 0.6 8.76 3.2 ;", "RECT 3 1 3.3 3 ;")  # X onto the internal Metal1 island
    geo = lefcheck.check_geometry(bad, gds, "kuls_tscwls_x1")
    assert any(f.startswith("pin X:") for f in geo), geo


def test_lefcheck_fails_wrong_size(standin):
    gds, lef, text = standin
    bad = text.replace("SIZE 9.6 BY 7.56", "SIZE 10.08 BY 7.56")
    assert any(f.startswith("SIZE") for f in lefcheck.check_geometry(bad, gds, "kuls_tscwls_x1"))


def test_writer_refuses_pin_on_two_layers(tmp_path):
    import klayout.db as db
    ly, c = _standin_module().draw()
    c.shapes(ly.layer(10, 0)).insert(db.Box(370, 1110, 1550, 1410))
    c.shapes(ly.layer(10, 2)).insert(db.Box(370, 1110, 1550, 1410))
    c.shapes(ly.layer(10, 25)).insert(db.Text("A", db.Trans(900, 1260)))
    ly.write(str(tmp_path / "two.gds"))
    with pytest.raises(lefw.LefError, match="one layer per pin"):
        lefw.generate(tmp_path / "two.gds", "kuls_tscwls_x1")


def test_writer_refuses_unlabelled_pin_shape(tmp_path):
    import klayout.db as db
    ly, c = _standin_module().draw()
    c.shapes(ly.layer(8, 0)).insert(db.Box(6500, 1500, 6800, 2500))
    c.shapes(ly.layer(8, 2)).insert(db.Box(6500, 1500, 6800, 2500))
    ly.write(str(tmp_path / "nolabel.gds"))
    with pytest.raises(lefw.LefError, match="no label"):
        lefw.generate(tmp_path / "nolabel.gds", "kuls_tscwls_x1")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_matches_built_gds(cell):
    lef = ROOT / "cells" / cell / f"{cell}.lef"
    gds = ROOT / "build" / cell / f"{cell}.gds"
    assert gds.exists(), f"{gds} missing: run `make cells` first"
    assert lef.exists(), f"{lef} missing: run `make lef`"
    text = lef.read_text()
    assert lefcheck.check_geometry(text, gds, cell) == []
    assert lefcheck.check_regen(text, gds, cell) == []
    assert lefcheck.check_ports(text, cell, ROOT / "cells" / cell / f"{cell}.cdl") == []
    # damaged copies of the committed LEF fail: each signal pin one grid step off its metal, and a larger move
    for pin in ("A", "X"):
        for dx, dy in ((0.005, 0), (0, -0.005), (1.0, 0)):
            bad = _move(text, pin, dx, dy, cell)
            geo = lefcheck.check_geometry(bad, gds, cell)
            assert any(f.startswith(f"pin {pin}:") and "not covered" in f for f in geo), (pin, dx, dy, geo)


def test_pins_must_equal_schematic_ports(standin, tmp_path):
    gds, lef, text = standin
    good = tmp_path / "good.cdl"
    good.write_text(".SUBCKT kuls_tscwls_x1 A X VDD\n+ VDDL VSS\nMN1 a b c d sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    bad = tmp_path / "bad.cdl"
    bad.write_text(".SUBCKT kuls_tscwls_x1 A Y VDD VDDL VSS\n.ENDS\n")
    assert lefw.generate(gds, "kuls_tscwls_x1", cdl=good) == text
    assert lefcheck.check_ports(text, "kuls_tscwls_x1", good) == []
    with pytest.raises(lefw.LefError, match="ports"):
        lefw.generate(gds, "kuls_tscwls_x1", cdl=bad)
    assert lefcheck.check_ports(text, "kuls_tscwls_x1", bad)


# ------------------------------------------------------------------------------ independent readings (lefindep)
KIT_LEF = KIT / "lef/sg13g2_stdcell.lef"
KIT_CDL = KIT / "cdl/sg13g2_stdcell.cdl"
CELL = CELLS[0]


def _kit_macros():
    import re
    return re.findall(r"^MACRO (\S+)", KIT_LEF.read_text(), re.M)


def test_antenna_reading_matches_every_kit_cell():
    # the flood fill and the convention (gate area on a signal pin's net, source/drain area on it, um^2, one
    # statement per PORT metal layer, none on supplies) give the kit's own figures for all its cells
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(KIT / "gds/sg13g2_stdcell.gds"))
    text = KIT_LEF.read_text()
    cells = _kit_macros()
    assert len(cells) > 80
    stated = 0
    for c in cells:
        assert lefindep.antenna_check(text, None, c, lefindep.Gds(None, c, ly)) == [], c
        stated += sum(len(p["ANTENNAGATEAREA"]) + len(p["ANTENNADIFFAREA"])
                      for p in lefindep.lef_pin_attrs(text, c).values())
    assert stated > 200


def test_schematic_reading_matches_kit_lef():
    # PININFO for DIRECTION, MOS bodies for USE, against the kit's LEF. The only misses: cells on no transistor
    # (fills, the antenna diode: USE cannot be read from bodies) and sg13g2_sdfbbp_1, whose LEF says DIRECTION
    # INPUT on VDD/VSS while its CDL says B (the kit's own inconsistency)
    text = KIT_LEF.read_text()
    bad = {c: lefindep.pins_vs_schematic(text, c, KIT_CDL) for c in _kit_macros()}
    bad = {c: v for c, v in bad.items() if v}
    assert set(bad) == {"sg13g2_antennanp", "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8",
                        "sg13g2_sdfbbp_1"}, bad
    assert all("cannot be read" in f for c, v in bad.items() if c != "sg13g2_sdfbbp_1" for f in v)
    assert sorted(bad["sg13g2_sdfbbp_1"]) == ["pin VDD: DIRECTION INPUT in the LEF, INOUT by the schematic",
                                             "pin VSS: DIRECTION INPUT in the LEF, INOUT by the schematic"]


def test_standin_antenna_and_cover(standin):
    gds, lef, text = standin
    assert lefindep.antenna_check(text, gds, "kuls_tscwls_x1") == []
    assert lefindep.obs_cover(lef, gds, "kuls_tscwls_x1") == []
    # its drawn areas (tests/cases/lef_standin.py): gate 0.13 x (0.50 + 0.80), diffusion 0.97 x 0.80
    g = lefindep.Gds(gds, "kuls_tscwls_x1")
    assert g.antenna("A", ["Metal1"]) == pytest.approx((0.169, 0.0), abs=1e-9)
    assert g.antenna("X", ["Metal1"]) == pytest.approx((0.0, 0.776), abs=1e-9)


@pytest.fixture(scope="module")
def committed():
    lef = ROOT / "cells" / CELL / f"{CELL}.lef"
    gds = ROOT / "build" / CELL / f"{CELL}.gds"
    assert gds.exists(), f"{gds} missing: run `make cells` first"
    return lef, gds, ROOT / "cells" / CELL / f"{CELL}.cdl", lef.read_text()


def _indep(text, gds, cdl, tmp_path):
    p = tmp_path / "x.lef"
    p.write_text(text)
    return lefindep.check(p, gds, CELL, cdl)


def test_committed_lef_independent_readings(committed, tmp_path):
    lef, gds, cdl, text = committed
    assert _indep(text, gds, cdl, tmp_path) == {"obs_cover": [], "antenna": [], "schematic": []}
    # and what they read: A drives the gates of MI1P (2.45 x 0.13) and MI1N (1.30 x 0.30); X is on diffusion
    g = lefindep.Gds(gds, CELL)
    assert g.antenna("A", ["Metal1"])[0] == pytest.approx(2.45 * 0.13 + 1.30 * 0.30, abs=1e-9)
    assert g.antenna("A", ["Metal1"])[1] == 0 and g.antenna("X", ["Metal1"])[0] == 0
    assert lefindep.schematic_pins(cdl, CELL) == {
        "A": {"DIRECTION": "INPUT", "USE": "SIGNAL"}, "X": {"DIRECTION": "OUTPUT", "USE": "SIGNAL"},
        "VDD": {"DIRECTION": "INOUT", "USE": "POWER"}, "VDDL": {"DIRECTION": "INOUT", "USE": "POWER"},
        "VSS": {"DIRECTION": "INOUT", "USE": "GROUND"}}


def _pin_block(text, pin):
    i = text.index(f"  PIN {pin}\n")
    j = text.index(f"  END {pin}\n", i)
    return i, j


def _in_pin(text, pin, old, new):
    i, j = _pin_block(text, pin)
    assert text[i:j].count(old) == 1, (pin, old)
    return text[:i] + text[i:j].replace(old, new) + text[j:]


@pytest.mark.parametrize("pin,old,new", [
    ("A", "DIRECTION INPUT", "DIRECTION OUTPUT"), ("A", "DIRECTION INPUT", "DIRECTION INOUT"),
    ("X", "DIRECTION OUTPUT", "DIRECTION INPUT"), ("VDD", "DIRECTION INOUT", "DIRECTION INPUT"),
    ("VDDL", "DIRECTION INOUT", "DIRECTION OUTPUT"), ("A", "    DIRECTION INPUT ;\n", ""),
    ("VSS", "USE GROUND", "USE POWER"), ("VDDL", "USE POWER", "USE GROUND"), ("VDD", "USE POWER", "USE SIGNAL"),
    ("A", "USE SIGNAL", "USE POWER"), ("X", "USE SIGNAL", "USE CLOCK"),
])
def test_direction_use_against_schematic_fail(committed, tmp_path, pin, old, new):
    lef, gds, cdl, text = committed
    res = _indep(_in_pin(text, pin, old, new), gds, cdl, tmp_path)
    assert any(f.startswith(f"pin {pin}:") for f in res["schematic"]), res


def test_schematic_direction_from_pininfo(committed, tmp_path):
    # the schematic side read, not assumed: a CDL that declares X an input makes the committed LEF fail
    lef, gds, cdl, text = committed
    bad = tmp_path / "bad.cdl"
    bad.write_text(cdl.read_text().replace("X:O", "X:I"))
    assert lefindep.pins_vs_schematic(text, CELL, bad) == [
        "pin X: DIRECTION OUTPUT in the LEF, INPUT by the schematic"]
    nodir = tmp_path / "nodir.cdl"
    nodir.write_text("\n".join(ln for ln in cdl.read_text().splitlines() if "PININFO" not in ln) + "\n")
    assert len(lefindep.pins_vs_schematic(text, CELL, nodir)) == 5


def _obs_rects(text, layer):
    i = text.index("  OBS\n")
    block = text[i:text.index("  END\n", i)]
    out, cur = [], None
    for ln in block.splitlines():
        f = ln.split()
        if f[:1] == ["LAYER"]:
            cur = f[1]
        elif f[:1] == ["RECT"] and cur == layer:
            out.append(ln)
    return out


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Via1"])
@pytest.mark.parametrize("edit", ["shrink", "grow", "drop"])
def test_obs_cover_just_past(committed, tmp_path, layer, edit):
    # the leftmost OBS rectangle's left edge is the left edge of its drawn polygon (OBS never abuts a PORT:
    # the writer takes a pin's whole connected metal): 5 nm in uncovers drawn metal, 5 nm out covers nothing
    lef, gds, cdl, text = committed
    line = min(_obs_rects(text, layer), key=lambda ln: float(ln.split()[1]))
    x0, y0, x1, y1 = (float(v) for v in line.split()[1:5])
    dx = {"shrink": 0.005, "grow": -0.005, "drop": None}[edit]
    new = "" if dx is None else line.replace(f"RECT {line.split()[1]} ", f"RECT {round(x0 + dx, 3):g} ")
    assert text.count(line + "\n") == 1
    res = _indep(text.replace(line + "\n", new + ("\n" if new else "")), gds, cdl, tmp_path)
    want = "off the drawn" if edit == "grow" else "neither PORT nor OBS"
    assert any(f.startswith(layer + ":") and want in f for f in res["obs_cover"]), res


def test_port_edge_just_past(committed, tmp_path):
    # a PORT rectangle of A pulled in 5 nm leaves drawn Metal1 bare; pushed out 5 nm it covers nothing drawn
    lef, gds, cdl, text = committed
    i, j = _pin_block(text, "A")
    line = next(ln for ln in text[i:j].splitlines() if ln.split()[0] == "RECT")
    x0 = float(line.split()[1])
    for dx, want in ((0.005, "neither PORT nor OBS"), (-0.005, "off the drawn")):
        bad = text.replace(line, line.replace(f"RECT {line.split()[1]} ", f"RECT {round(x0 + dx, 3):g} "))
        res = _indep(bad, gds, cdl, tmp_path)
        assert any(f.startswith("Metal1:") and want in f for f in res["obs_cover"]), (dx, res)


@pytest.mark.parametrize("pin,kind,delta,ok", [
    ("A", "ANTENNAGATEAREA", +0.00004, True), ("A", "ANTENNAGATEAREA", +0.00006, False),
    ("A", "ANTENNAGATEAREA", -0.00004, True), ("A", "ANTENNAGATEAREA", -0.00006, False),
    ("X", "ANTENNADIFFAREA", +0.00004, True), ("X", "ANTENNADIFFAREA", +0.00006, False),
    ("X", "ANTENNADIFFAREA", -0.00004, True), ("X", "ANTENNADIFFAREA", -0.00006, False),
    ("A", "ANTENNAGATEAREA", +0.0001, False), ("X", "ANTENNADIFFAREA", -0.0001, False),
])
def test_antenna_just_past(committed, tmp_path, pin, kind, delta, ok):
    lef, gds, cdl, text = committed
    p = lefindep.lef_pin_attrs(text, CELL)[pin][kind]
    v = p[0][0]
    i, j = _pin_block(text, pin)
    old = next(ln for ln in text[i:j].splitlines() if kind in ln)
    bad = text.replace(old, old.replace(f"{kind} {old.split()[1]} ", f"{kind} {v + delta:.5f} "))
    assert bad != text
    res = _indep(bad, gds, cdl, tmp_path)["antenna"]
    assert (res == []) is ok, res


@pytest.mark.parametrize("edit", ["gate_missing", "diff_missing", "diff_on_input", "gate_on_output",
                                  "wrong_layer", "on_supply"])
def test_antenna_kinds_fail(committed, tmp_path, edit):
    lef, gds, cdl, text = committed
    a = next(ln for ln in text.splitlines() if "ANTENNAGATEAREA" in ln)
    x = next(ln for ln in text.splitlines() if "ANTENNADIFFAREA" in ln)
    bad = {"gate_missing": lambda: text.replace(a + "\n", ""),
           "diff_missing": lambda: text.replace(x + "\n", ""),
           "diff_on_input": lambda: text.replace(a + "\n", a + "\n    ANTENNADIFFAREA 0.1 LAYER Metal1 ;\n"),
           "gate_on_output": lambda: text.replace(x + "\n", x + "\n    ANTENNAGATEAREA 0.1 LAYER Metal1 ;\n"),
           "wrong_layer": lambda: text.replace(a, a.replace("LAYER Metal1", "LAYER Metal2")),
           "on_supply": lambda: _in_pin(text, "VDD", "    SHAPE ABUTMENT ;\n",
                                        "    SHAPE ABUTMENT ;\n    ANTENNADIFFAREA 1 LAYER Metal1 ;\n")}[edit]()
    assert bad != text
    assert _indep(bad, gds, cdl, tmp_path)["antenna"]


@pytest.mark.parametrize("kind", sorted(_load_case("view_damage").LEF))
def test_damaged_lef_writer_is_caught(committed, tmp_path, kind):
    # the writer damaged (tests/cases/view_damage.py), the LEF rebuilt the way `make lef` does, then lefcheck
    # whole: regeneration still equals the file (the fault is in both), the independent reading must fail
    lef, gds, cdl, text = committed
    patch, must = _load_case("view_damage").LEF[kind]
    out = tmp_path / f"{CELL}.lef"
    with patch():
        assert lefw.main(["--gds", str(gds), "--cell", CELL, "--out", str(out), "--cdl", str(cdl)]) == 0
        bad = out.read_text()
        assert bad != text, "the damage must change the view"
        assert lefcheck.check_regen(bad, gds, CELL) == []
        res = lefindep.check(out, gds, CELL, cdl)
        rc = lefcheck.main(["--lef", str(out), "--gds", str(gds), "--cell", CELL, "--cdl", str(cdl)])
    assert res[must], res
    assert rc == 1
