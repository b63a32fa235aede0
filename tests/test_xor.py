"""Not-a-kit-cell XOR: a renamed kit cell (copied into build/tests/xor only, never committed) is found in each
orientation, a copy with one Metal1 edge moved by 0.005 um is not equal, a kit cell held inside a larger cell
is found, the stand-in passes, and each built cell passes."""
from __future__ import annotations

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from kuls.signoff import xor

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/tests/xor"
CELLS = ["kuls_tscwls_x1"]


def _kit():
    import klayout.db as db
    k = db.Layout()
    k.read(str(xor.kit_gds()))
    return k


def _copy(name: str, orient: str, out: Path, new: str = "kuls_copy_x1", nudge: bool = False) -> Path:
    """Kit cell `name` renamed to `new`, in `orient`, lower-left of its PR boundary on the origin."""
    import klayout.db as db
    k = _kit()
    ly = db.Layout()
    ly.dbu = k.dbu
    c = ly.create_cell(new)
    c.copy_tree(k.cell(name))
    c.flatten(True)
    rot, mirror = xor.ORIENTS[orient]
    c.transform(db.Trans(rot, mirror, 0, 0))
    b = db.Region(c.begin_shapes_rec(ly.layer(189, 4))).bbox()
    c.transform(db.Trans(-b.left, -b.bottom))
    if nudge:  # move the first Metal1 shape by one grid step
        li = ly.layer(8, 0)
        sh = next(iter(c.shapes(li).each()))
        sh.transform(db.Trans(5, 0))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


@pytest.mark.parametrize("orient", ["R0", "MX", "MY", "R180"])
def test_renamed_kit_cell_is_found(orient):
    gds = _copy("sg13g2_nand2_1", orient, WORK / f"nand2_{orient}.gds")
    res = xor.compare(gds, "kuls_copy_x1")
    assert {"kit_cell": "sg13g2_nand2_1", "orientation": orient} in res["equal"]
    assert res["pass"] is False
    rc = subprocess.call([sys.executable, "-m", "kuls.signoff.xor", "--gds", str(gds), "--cell", "kuls_copy_x1",
                          "--json", str(WORK / f"nand2_{orient}.json")], cwd=ROOT, stdout=subprocess.DEVNULL)
    assert rc == 1


def test_kit_cell_against_itself_is_equal():
    gds = _copy("sg13g2_inv_1", "R0", WORK / "inv_1_self.gds", new="sg13g2_inv_1")
    res = xor.compare(gds, "sg13g2_inv_1")
    assert {"kit_cell": "sg13g2_inv_1", "orientation": "R0"} in res["equal"]


def test_one_grid_step_off_is_not_equal():
    gds = _copy("sg13g2_nand2_1", "R0", WORK / "nand2_nudged.gds", nudge=True)
    res = xor.compare(gds, "kuls_copy_x1", embedded=False)
    assert not any(e["kit_cell"] == "sg13g2_nand2_1" for e in res["equal"])
    assert 0 < res["closest"]["sg13g2_nand2_1"]["per_layer_um2"]["Metal1"] < 0.1
    assert res["closest"]["sg13g2_nand2_1"]["per_layer_um2"]["Activ"] == 0


def test_kit_cell_inside_a_larger_cell_is_found():
    import klayout.db as db
    k = _kit()
    ly = db.Layout()
    ly.dbu = k.dbu
    top = ly.create_cell("kuls_embed_x1")
    c = ly.create_cell("inner")
    c.copy_tree(k.cell("sg13g2_nor2_1"))
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, True, 1440, 7560)))  # MX row, x = 3 sites
    top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 6720, 7560))
    top.flatten(True)
    gds = WORK / "embed.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    res = xor.compare(gds, "kuls_embed_x1")
    assert res["equal"] == []
    assert {"kit_cell": "sg13g2_nor2_1", "orientation": "MX", "at_um": [1.44, 3.78]} in res["embedded"]
    assert res["pass"] is False


def test_standin_passes(tmp_path):
    spec = importlib.util.spec_from_file_location("lef_standin", ROOT / "tests/cases/lef_standin.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    gds = mod.write(tmp_path / "s.gds")
    res = xor.compare(gds, "kuls_tscwls_x1")
    assert res["kit_cells"] == 84 and res["pass"] and res["equal"] == [] and res["embedded"] == []


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_is_not_a_kit_cell(cell):
    gds = ROOT / "build" / cell / f"{cell}.gds"
    assert gds.exists(), f"{gds} missing: run `make cells` first"
    res = xor.compare(gds, cell)
    assert res["kit_cells"] == 84
    assert res["equal"] == [] and res["embedded"] == [] and res["kit_cell_instances"] == []
    assert min(v["xor_um2"] for v in res["closest"].values()) > 0
