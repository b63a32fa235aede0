"""Not a kit cell: KLayout XOR of Activ, GatPoly and Metal1 of a cell against every cell of the kit's
sg13g2_stdcell GDS.

Each kit cell is taken in the four orientations a renamed copy could have (R0, MX = mirror about the x axis,
MY = mirror about the y axis, R180), and placed with the lower-left of its (transformed) PR boundary (189/4;
the cell's bounding box if it has none) on our origin, the lower-left of our PR boundary. A kit cell "equals"
ours when all three XORs (flattened, merged shapes) are empty. The check fails if any kit cell equals ours, or
if our cell instantiates a cell whose name is a kit cell name, or (beyond the whole-cell XOR) if a kit logic cell
(one with GatPoly) is found whole inside ours: at every site-grid x (0.48 steps) and row (y = 0, 3.78), each
orientation, our three layers clipped to the kit cell's extent XOR the kit cell's are empty.
Per kit cell the JSON gives the smallest total XOR area over the orientations.

    python -m kuls.signoff.xor --gds build/<c>/<c>.gds --cell <c> [--kit KIT.gds] [--json build/results/xor_<c>.json]
Exit 1 if a kit cell equals ours.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from kuls.views import lef as lefw

ROOT = Path(__file__).resolve().parents[2]
LAYERS = ["Activ", "GatPoly", "Metal1"]
ORIENTS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}  # klayout (rot, mirror-x)


def kit_gds() -> Path:
    return lefw.pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def _regions(ly, cell, L):
    import klayout.db as db
    out = {}
    for name in LAYERS:
        ld = L[name]
        li = ly.find_layer(ld[0], ld[1])
        out[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    li = ly.find_layer(*L["PR.boundary"])
    b = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    if b.empty():
        b = cell.bbox()
    return out, b


def compare(gds: Path, cell: str, kit: Path | None = None, embedded: bool = True) -> dict:
    import klayout.db as db
    args_no_embed = not embedded
    L = lefw.layer_map()
    ly = db.Layout()
    ly.read(str(gds))
    ours_cell = ly.cell(cell)
    if ours_cell is None:
        raise SystemExit(f"xor: no cell {cell} in {gds}")
    ours, ob = _regions(ly, ours_cell, L)
    shift = db.Trans(-ob.left, -ob.bottom)
    ours = {k: v.transformed(shift) for k, v in ours.items()}
    kly = db.Layout()
    kly.read(str(kit or kit_gds()))
    if abs(kly.dbu - ly.dbu) > 1e-12:
        raise SystemExit("xor: database units differ")
    kit_names = sorted(c.name for c in kly.each_cell())
    sub = sorted({ly.cell(i).name for i in ours_cell.called_cells()})
    res = {"cell": cell, "gds": str(gds), "kit": str(kit or kit_gds()), "layers": LAYERS,
           "orientations": list(ORIENTS), "kit_cells": len(kit_names), "equal": [],
           "kit_cell_instances": [n for n in sub if n in kit_names], "embedded": [], "closest": {}}
    for name in kit_names:
        kc = kly.cell(name)
        regs, kb = _regions(kly, kc, L)
        best = None
        for oname, (rot, mirror) in ORIENTS.items():
            t = db.Trans(rot, mirror, 0, 0)
            tb = kb.transformed(t)
            t = db.Trans(-tb.left, -tb.bottom) * t
            areas = {}
            for lay in LAYERS:
                x = regs[lay].transformed(t) ^ ours[lay]
                areas[lay] = x.area() * ly.dbu * ly.dbu
            total = sum(areas.values())
            if total == 0 and all((regs[lay].transformed(t) ^ ours[lay]).is_empty() for lay in LAYERS):
                res["equal"].append({"kit_cell": name, "orientation": oname})
            if best is None or total < best[0]:
                best = (total, oname, areas)
        # a kit logic cell (one with GatPoly) copied into a part of ours: every site-grid x and both rows
        if not regs["GatPoly"].is_empty() and not args_no_embed:
            for oname, (rot, mirror) in ORIENTS.items():
                t0 = db.Trans(rot, mirror, 0, 0)
                tb = kb.transformed(t0)
                t0 = db.Trans(-tb.left, -tb.bottom) * t0
                moved0 = {lay: regs[lay].transformed(t0) for lay in LAYERS}
                win0 = db.Box(0, 0, 0, 0)
                for lay in LAYERS:
                    win0 += moved0[lay].bbox()
                win0 += kb.transformed(t0)
                for y in range(0, ob.height() - kb.height() + 1, kb.height()):
                    for x in range(0, ob.width() - kb.width() + 1, 480):
                        sh = db.Trans(x, y)
                        win = db.Region(win0.transformed(sh))
                        if all(((ours[lay] & win) ^ moved0[lay].transformed(sh)).is_empty() for lay in LAYERS):
                            res["embedded"].append({"kit_cell": name, "orientation": oname, "at_um": [x / 1000, y / 1000]})
        res["closest"][name] = {"orientation": best[1], "xor_um2": round(best[0], 6),
                                "per_layer_um2": {k: round(v, 6) for k, v in best[2].items()}}
    res["pass"] = not res["equal"] and not res["kit_cell_instances"] and not res["embedded"]
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--kit")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    res = compare(Path(a.gds), a.cell, Path(a.kit) if a.kit else None)
    out = Path(a.json) if a.json else ROOT / "build/results" / f"xor_{a.cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1) + "\n")
    near = min(res["closest"].items(), key=lambda kv: kv[1]["xor_um2"])
    print(f"xor: {a.cell}: {res['kit_cells']} kit cells x {len(ORIENTS)} orientations on {'/'.join(LAYERS)}; "
          f"closest {near[0]} {near[1]['orientation']} with {near[1]['xor_um2']} um2 of XOR")
    for e in res["equal"]:
        print(f"xor: {a.cell}: EQUALS kit cell {e['kit_cell']} in {e['orientation']}")
    for e in res["embedded"]:
        print(f"xor: {a.cell}: holds a copy of kit cell {e['kit_cell']} ({e['orientation']}) at {e['at_um']}")
    for n in res["kit_cell_instances"]:
        print(f"xor: {a.cell}: instantiates kit cell {n}")
    print(f"xor: {a.cell}: {'PASS' if res['pass'] else 'FAIL'} -> {out}")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
