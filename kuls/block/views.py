"""The views of each level shifter cell the block reads, and what the block relies on in them.

Every cell of spec.yaml `cells` brings its own four views (docs/frame.md: pins A X VDD VDDL VSS, SITE kuls_dh,
double height 7.56 um):

    lef  cells/<cell>/<cell>.lef                      (committed; kuls.views.lef)
    gds  build/<cell>/<cell>.gds                      (kuls.layout.gen, `make cells`; never committed)
    lib  cells/<cell>/<cell>_typ_1p20V_0p40V_27C.lib  (committed; kuls.char.liberty_char + kuls.views.liberty)
    cdl  cells/<cell>/<cell>.cdl                      (committed; the LVS reference)

A missing file is an error naming it (MissingViews): there is no stand-in for a real cell.

    build/venv/bin/python -m kuls.block.views resolve        # prints each cell's view paths, or the missing ones
    build/venv/bin/python -m kuls.block.views check          # and what the block relies on in them
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

SITE = "kuls_dh"
ROOT = Path(__file__).resolve().parents[2]
LIB_TAG = "typ_1p20V_0p40V_27C"   # the typical corner the block reads (spec.yaml corners)

# frame (um)
SITE_W, ROW_H = 0.48, 3.78
CELL_H = 2 * ROW_H  # 7.56
VDDL_Y = (1.89, 5.67)
VDDL_W = 0.40

VIEW_KEYS = ("lef", "gds", "lib", "cdl")
PORTS = {"A", "X", "VDD", "VDDL", "VSS"}


class MissingViews(FileNotFoundError):
    """One or more view files of the block's cells do not exist; `missing` is [(cell, key, path), ...]."""

    def __init__(self, missing: list[tuple[str, str, Path]]):
        self.missing = missing
        super().__init__("block lsbus4: missing cell view(s): " +
                         "; ".join(f"{cell} {key}: {path}" for cell, key, path in missing) +
                         " (make cells / lef / char+views for that cell; there is no stand-in)")


def cell_views(cell: str, root: Path = ROOT) -> dict[str, Path]:
    """Where the views of `cell` live (module docstring)."""
    return {
        "lef": root / "cells" / cell / f"{cell}.lef",
        "gds": root / "build" / cell / f"{cell}.gds",
        "lib": root / "cells" / cell / f"{cell}_{LIB_TAG}.lib",
        "cdl": root / "cells" / cell / f"{cell}.cdl",
    }


def resolve(cells: list[str], root: Path = ROOT) -> dict[str, dict[str, Path]]:
    """{cell: {lef, gds, lib, cdl}} for every cell, in the given order; MissingViews naming every missing file."""
    if not cells:
        raise ValueError("block lsbus4: no cells given")
    if len(set(cells)) != len(cells):
        raise ValueError(f"block lsbus4: cells listed twice: {cells}")
    out = {c: cell_views(c, root) for c in cells}
    missing = [(c, k, p) for c, v in out.items() for k, p in v.items() if not p.is_file()]
    if missing:
        raise MissingViews(missing)
    return out


def view_lists(views: dict[str, dict[str, Path | str]]) -> dict[str, list[str]]:
    """{lef: [...], gds: [...], lib: [...], cdl: [...]}: one path per cell, in the cells' order."""
    return {k: [str(v[k]) for v in views.values()] for k in VIEW_KEYS}


# ---------------------------------------------------------------- LEF text helpers
def lef_defines_site(lef_text: str, site: str = SITE) -> bool:
    """True if a LEF text defines SITE `site` (a `SITE x ;` line inside a MACRO only references it)."""
    return re.search(rf"^\s*SITE\s+{re.escape(site)}\s*$", lef_text, re.MULTILINE) is not None


def site_lef() -> str:
    return (f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE {SITE_W:.2f} BY {CELL_H:.2f} ;\n"
            f"END {SITE}\n\n")


def _lef_macro(text: str, cell: str) -> str | None:
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    return m.group(1) if m else None


def _lef_pin(macro: str, pin: str) -> list[tuple[str, tuple[float, float, float, float]]]:
    m = re.search(rf"^\s*PIN\s+{re.escape(pin)}\s*$(.*?)^\s*END\s+{re.escape(pin)}\s*$", macro, re.M | re.S)
    if not m:
        return []
    out, layer = [], None
    for line in m.group(1).splitlines():
        t = line.split()
        if t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"]:
            out.append((layer, tuple(float(v) for v in t[1:5])))
    return out


def _read(p: Path) -> str:
    return p.read_text(errors="replace") if p.is_file() else ""


# ---------------------------------------------------------------- what the block relies on in one cell's views
def check_views(cell: str, paths: dict[str, Path]) -> list[dict]:
    """What the block relies on in the four views of `cell`; rows {what: views.<cell>.<check>, pass, actual}.
    Text-level only, except the GDS top cell and its boundary (klayout.db). Each view must be `cell`'s own:
    its file exists, the LEF macro, Liberty cell, CDL subcircuit and GDS top cell carry its name."""
    rows: list[dict] = []

    def row(what, ok, actual=None):
        rows.append({"what": f"views.{cell}.{what}", "pass": bool(ok), "actual": actual})

    for k in VIEW_KEYS:
        row(f"{k}.exists", Path(paths[k]).is_file(), str(paths[k]))
    mac = _lef_macro(_read(Path(paths["lef"])), cell)
    row("lef.macro", mac is not None)
    mac = mac or ""
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", mac)
    w, h = (float(size.group(1)), float(size.group(2))) if size else (0.0, 0.0)
    row("lef.size_on_frame", size and abs(h - CELL_H) < 1e-6 and abs(w / SITE_W - round(w / SITE_W)) < 1e-6,
        [w, h])
    row("lef.site", re.search(rf"^\s*SITE\s+{SITE}\s*;", mac, re.M) is not None)
    vddl = _lef_pin(mac, "VDDL")
    ys = sorted(round((r[1] + r[3]) / 2, 4) for _, r in vddl)
    row("lef.VDDL_on_Metal3_only", vddl and {lay for lay, _ in vddl} == {"Metal3"}, sorted({lay for lay, _ in vddl}))
    row("lef.VDDL_stripes_at_frame_heights", all(any(abs(y - c) < 1e-6 for y in ys) for c in VDDL_Y), ys)
    row("lef.VDDL_full_width", vddl and all(r[0] <= 0 and r[2] >= w for _, r in vddl))
    for pin in ("A", "X"):
        sig = _lef_pin(mac, pin)
        row(f"lef.{pin}_on_Metal1_only", sig and {lay for lay, _ in sig} == {"Metal1"},
            sorted({str(lay) for lay, _ in sig}))
    lib = _read(Path(paths["lib"]))
    c = re.escape(cell)
    for what, pat in (("cell", rf"cell\s*\(\s*\"?{c}\"?\s*\)"),
                      ("library_name", rf"^\s*library\s*\(\s*\"?{c}_{LIB_TAG}\"?\s*\)"),
                      ("is_level_shifter", r"is_level_shifter\s*:\s*true"),
                      ("pg_pin_VDDL", r"pg_pin\s*\(\s*\"?VDDL\"?\s*\)"),
                      ("voltage_map_VDDL", r"voltage_map\s*\(\s*\"?VDDL\"?\s*,"),
                      ("A_related_power_VDDL", r"related_power_pin\s*:\s*\"?VDDL\"?")):
        row(f"lib.{what}", re.search(pat, lib, re.M) is not None)
    am = re.search(rf"cell\s*\(\s*\"?{c}\"?\s*\)\s*\{{[^}}]*?area\s*:\s*([\d.eE+-]+)", lib, re.S)
    lib_area = float(am.group(1)) if am else None
    row("lib.area_matches_lef_size", lib_area is not None and abs(lib_area - w * h) < 1e-3,
        {"lib_area": lib_area, "lef_w_x_h": round(w * h, 4)})
    cdl = _read(Path(paths["cdl"]))
    m = re.search(rf"^\.SUBCKT\s+{c}\s+(.*)$", cdl, re.M | re.I)
    ports = set(m.group(1).split()) if m else set()
    row("cdl.subckt_ports", ports == PORTS, sorted(ports))
    body = cdl[m.end():] if m else ""
    body = body[:re.search(r"^\.ENDS", body, re.M | re.I).start()] if re.search(r"^\.ENDS", body, re.M | re.I) else body
    row("cdl.M_style_devices", re.search(r"^M\S+\s", body, re.M | re.I) is not None)
    gds_w = None
    if Path(paths["gds"]).is_file():
        import klayout.db as db  # noqa: PLC0415

        ly = db.Layout()
        ly.read(str(paths["gds"]))
        top = ly.cell(cell)
        if top is not None:
            prb = [s.dbox for li in ly.layer_indexes() if (ly.get_info(li).layer, ly.get_info(li).datatype)
                   in ((189, 4), (189, 0)) for s in top.shapes(li).each() if s.is_box()]
            gds_w = [round(prb[0].width(), 4), round(prb[0].height(), 4)] if prb else None
    row("gds.top_cell_and_boundary_match_lef", gds_w == [round(w, 4), round(h, 4)],
        {"gds_prboundary": gds_w, "lef_size": [round(w, 4), round(h, 4)]})
    return rows


def check_all_views(views: dict[str, dict[str, Path]]) -> list[dict]:
    """check_views for every cell, and every cell's LEF defines the SITE, all alike (one frame; the flow reads
    the LEFs in the cells' order, each with the SITE its macro names)."""
    rows: list[dict] = []
    for cell, paths in views.items():
        rows += check_views(cell, paths)
    sites = {}
    for cell, paths in views.items():
        m = re.search(rf"^SITE\s+{SITE}\s*$(.*?)^END\s+{SITE}\s*$", _read(Path(paths["lef"])), re.M | re.S)
        sites[cell] = " ".join(m.group(1).split()) if m else None
    rows.append({"what": "views.every_lef_defines_the_site_alike",
                 "pass": None not in sites.values() and len(set(sites.values())) == 1, "actual": sites})
    return rows


def main(argv=None) -> int:
    from kuls.block import spec  # noqa: PLC0415

    ap = argparse.ArgumentParser(prog="kuls.block.views")
    ap.add_argument("cmd", choices=("resolve", "check"))
    a = ap.parse_args(argv)
    cells = spec.load_spec()["cells"]
    try:
        views = resolve(cells)
    except MissingViews as e:
        print(e, file=sys.stderr)
        return 1
    if a.cmd == "resolve":
        print(json.dumps({c: {k: str(p) for k, p in v.items()} for c, v in views.items()}, indent=1))
        return 0
    bad = [r for r in check_all_views(views) if not r["pass"]]
    for r in bad:
        print(f"VIEW CHECK FAILED {r['what']}: {r['actual']!r}")
    print(f"block views: {len(cells)} cell(s), {len(bad)} failed check(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
