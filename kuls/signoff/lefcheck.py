"""LEF check: the committed LEF of a cell against its GDS.

1. geometry, read back from the LEF text (independent of the writer's model):
   - SIZE equals the PR boundary (189/4), ORIGIN 0 0, SITE kuls_dh, CLASS of the macro in the file;
   - every PIN rectangle lies on (is covered by) drawn GDS metal of the same net on the same layer, the net
     being found from the pin's label on that layer (text on <layer>/25 or <layer>/2) by connectivity on that
     layer (the drawn polygons the label sits on);
   - every OBS rectangle is covered by drawn GDS shapes of its layer;
   - the LEF names exactly the pins the GDS labels on pin shapes, and (--cdl) the schematic's ports.
2. regeneration: kuls.views.lef on the GDS gives the committed file byte for byte.
3. independent readings (kuls.signoff.lefindep, which shares no code with the writer): DIRECTION and USE against
   the schematic (--cdl), PORT + OBS covering every drawn Metal1..Metal5 / Via1..Via4 shape, ANTENNAGATEAREA /
   ANTENNADIFFAREA against the GDS. The regeneration alone would pass a writer fault, which is in both files.

    python -m kuls.signoff.lefcheck --lef cells/<c>/<c>.lef --gds build/<c>/<c>.gds --cell <c> [--json OUT]
Exit 1 on any finding.
"""
from __future__ import annotations

import argparse
import difflib
import json
import sys
from pathlib import Path

from kuls.signoff import lefindep
from kuls.views import lef as lefw


def _um2dbu(v: float) -> int:
    return int(round(v * 1000))


def check_geometry(lef_text: str, gds: Path, cell: str) -> list[str]:
    import klayout.db as db

    probs: list[str] = []
    macros = lefw.parse_lef(lef_text)
    if cell not in macros:
        return [f"no MACRO {cell} in the LEF"]
    m = macros[cell]
    L = lefw.layer_map()
    ly, c = lefw.read_layout(Path(gds), cell)
    w, h = lefw.boundary(ly, c, L)
    if (_um2dbu(m.size[0]), _um2dbu(m.size[1])) != (w, h):
        probs.append(f"SIZE {m.size[0]} BY {m.size[1]} differs from the PR boundary {w / 1000} x {h / 1000}")
    if m.origin != (0.0, 0.0):
        probs.append(f"ORIGIN {m.origin} is not 0 0")
    if m.site != lefw.SITE_NAME:
        probs.append(f"SITE {m.site} is not {lefw.SITE_NAME}")

    def lbl(layer: str) -> list[tuple[str, int, int]]:
        lds = [L[s] for s in (layer + ".text", layer + ".pin") if s in L]
        return lefw.labels(ly, c, lds)

    gds_pins = set()
    for lay in lefw.METALS:
        pins_here = lefw.region(ly, c, L[lay + ".pin"]) if lay + ".pin" in L else db.Region()
        for name, x, y in lbl(lay):
            if not pins_here.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
                gds_pins.add(name)
    if set(m.pins) != gds_pins:
        probs.append(f"LEF pins {sorted(m.pins)} differ from GDS pin labels {sorted(gds_pins)}")

    for name, pin in sorted(m.pins.items()):
        for lay, rects in sorted(pin["layers"].items()):
            if lay not in L:
                probs.append(f"pin {name}: unknown layer {lay}")
                continue
            metal = lefw.region(ly, c, L[lay])
            pts = [(x, y) for n, x, y in lbl(lay) if n == name]
            if not pts:
                probs.append(f"pin {name}: no label {name} on {lay} in the GDS")
                continue
            net = db.Region()
            for x, y in pts:
                net += metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            net = net.merged()
            if net.is_empty():
                probs.append(f"pin {name}: its label on {lay} sits on no drawn {lay}")
                continue
            for r in rects:
                rr = db.Region(db.Box(*[_um2dbu(v) for v in r]))
                off = rr - net
                if not off.is_empty():
                    probs.append(f"pin {name}: RECT {' '.join(f'{v:g}' for v in r)} on {lay} is not covered by "
                                 f"{name}'s drawn {lay} (uncovered {off.area() / 1e6:.6f} um2 at {off.bbox()})")
    for lay, rects in sorted(m.obs.items()):
        if lay not in L:
            probs.append(f"OBS: unknown layer {lay}")
            continue
        drawn = lefw.region(ly, c, L[lay])
        for r in rects:
            off = db.Region(db.Box(*[_um2dbu(v) for v in r])) - drawn
            if not off.is_empty():
                probs.append(f"OBS RECT {' '.join(f'{v:g}' for v in r)} on {lay} is not drawn in the GDS")
    return probs


def check_ports(lef_text: str, cell: str, cdl: Path) -> list[str]:
    """The LEF's pins equal the schematic's .SUBCKT ports."""
    m = lefw.parse_lef(lef_text).get(cell)
    ports = set(lefw.subckt_ports(Path(cdl), cell))
    if m is None or set(m.pins) != ports:
        return [f"LEF pins {sorted(m.pins) if m else []} differ from the ports {sorted(ports)} of {cdl}"]
    return []


def check_regen(lef_text: str, gds: Path, cell: str) -> list[str]:
    try:
        new = lefw.generate(Path(gds), cell)
    except lefw.LefError as e:
        return [f"the writer refuses the GDS: {e}"]
    if new == lef_text:
        return []
    diff = list(difflib.unified_diff(lef_text.splitlines(), new.splitlines(), "committed", "regenerated",
                                     lineterm="", n=1))
    return ["committed LEF differs from the LEF regenerated from the GDS:\n  " + "\n  ".join(diff[:30])]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--cdl", help="schematic whose .SUBCKT ports must equal the LEF's pins")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    text = Path(a.lef).read_text()
    geo = check_geometry(text, Path(a.gds), a.cell)
    if a.cdl:
        geo += check_ports(text, a.cell, Path(a.cdl))
    reg = check_regen(text, Path(a.gds), a.cell)
    ind = lefindep.check(Path(a.lef), Path(a.gds), a.cell, Path(a.cdl) if a.cdl else None)
    nind = sum(len(v) for v in ind.values())
    ok = not geo and not reg and not nind
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps({"cell": a.cell, "lef": a.lef, "gds": a.gds, "pass": ok,
                                            "geometry": geo, "regeneration": reg, "independent": ind},
                                           indent=1) + "\n")
    for p in geo + reg + [f"{k}: {p}" for k, v in ind.items() for p in v]:
        print(f"lefcheck: {a.cell}: {p}")
    print(f"lefcheck: {a.cell}: {'PASS' if ok else 'FAIL'} ({len(geo)} geometry, {len(reg)} regeneration, "
          f"{nind} independent-reading findings: " + ", ".join(f"{k} {len(v)}" for k, v in ind.items()) + ")")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
