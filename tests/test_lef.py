"""LEF writer and LEF check: the writer reproduces the kit's own LEF of sg13g2_inv_1 from the kit GDS; on a
stand-in of our cell (tests/cases/lef_standin.py) it gives the frame's pins; the check passes the unchanged
LEF and fails damaged copies (a pin rectangle one 0.005 um grid step off its metal, a larger move, a wrong
SIZE); the committed LEF of each cell passes against the built GDS."""
from __future__ import annotations

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from kuls.signoff import lefcheck
from kuls.views import lef as lefw

ROOT = Path(__file__).resolve().parents[1]
KIT = lefw.pdk_root() / "libs.ref/sg13g2_stdcell"
CELLS = ["kuls_tscwls_x1"]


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
    rc = subprocess.call([sys.executable, "-m", "kuls.signoff.lefcheck", "--lef", str(lef), "--gds", str(gds),
                          "--cell", "kuls_tscwls_x1"], cwd=ROOT, stdout=subprocess.DEVNULL)
    assert rc == 0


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
