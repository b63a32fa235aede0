"""Abutment test arrays: our cell beside copies of itself and beside kit sg13g2 cells, placed like a real row.

TEST ONLY: the array GDS instantiates kit cells (read from the kit's stdcell GDS); the cell itself never does.

Arrays (names: <cell>_arr_stack, <cell>_arr_single):
- stack : a row pair of our cells (R0, R0, MY) at y=0 and the same mirrored (MX, MX, R180) above it, kit
          cells abutted at the left and right of both (kit R0 row at the VSS-bottom half, kit MX row at the
          top half, as a placer puts single-height cells beside a double-height one; the bottom one is the
          kit cell whose NWell reaches farthest toward us), a kit MX row (VSS on
          top) under the whole block and a kit R0 row (VSS at the bottom) over it;
- single: one row of our cells (R0, MY, R0) with kit MX cells right under it and kit R0 cells right over it,
          and kit cells left and right;
- mixed (kuls_shifters_arr_mixed, `--mixed CELL...`): every shifter beside every other in both orders, R0/MY
          and MX/R180 rows (build_mixed), kit cells around as in stack.
- row mixed (kuls_row_arr_mixed, `--row-mixed CELL...`, build_row_mixed): every cell (shifters, the tap, the
          fills) beside every other in both orders, in four pairs of rows: abutted directly, with kuls_fill_x1
          between each two, with kuls_fill_x2 between each two, with the kit's sg13g2_fill_1 between each two
          and ending the row (that pair between a band of kuls_fill_x1 and one of kuls_fill_x2); each pair an
          R0/MY row and an MX/R180 row, kit cells around as in stack.

    python -m kuls.layout.array --cell kuls_tscwls_x1 [--gds build/<cell>/<cell>.gds] [--out-dir build/<cell>]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path
from typing import List, Tuple

import klayout.db as db

from kuls.layout import frame as F
from kuls.rules import load_rules

REPO = Path(__file__).resolve().parents[2]
# kit cells used around our cell (varied wells/taps/edges); tiled to fill the kit rows
KIT_CELLS = ("sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_xor2_1", "sg13g2_tielo",
             "sg13g2_decap_4", "sg13g2_buf_1", "sg13g2_a21oi_1")


def kit_gds() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / \
        "sg13g2_stdcell.gds"


def kit_nwell_reach(kit: db.Layout | None = None) -> dict:
    """{kit cell: (nm its NWell reaches beyond its left boundary, beyond its right boundary)}."""
    if kit is None:
        kit = db.Layout()
        kit.read(str(kit_gds()))
    L = load_rules().layers
    nw, bnd = kit.layer(*L["NWell"]), kit.layer(*L["prBoundary.bnd"])
    out = {}
    for c in kit.each_cell():
        wb, bb = c.bbox_per_layer(nw), c.bbox_per_layer(bnd)
        if c.name.startswith("sg13g2_") and not wb.empty() and not bb.empty():
            out[c.name] = (bb.left - wb.left, wb.right - bb.right)
    return out


def _bnd_width(cell: db.Cell, bnd_layer: int) -> int:
    return cell.bbox_per_layer(bnd_layer).width()


def build_arrays(cell: str, gds: Path, out_dir: Path) -> List[Tuple[str, Path]]:
    """The stack and single arrays of one cell (module doc)."""
    slots = {"stack": [[(cell, "R0"), (cell, "R0"), (cell, "MY")], [(cell, "MX"), (cell, "MX"), (cell, "R180")]],
             "single": [[(cell, "R0"), (cell, "MY"), (cell, "R0")]]}
    return [_array(f"{cell}_arr_{kind}", {cell: gds}, rows, out_dir) for kind, rows in slots.items()]


def build_mixed(gds: dict, out_dir: Path, name: str = "kuls_shifters_arr_mixed") -> Tuple[str, Path]:
    """Every shifter beside every other, in both orders and all four orientations: row 0 (R0/MY alternating)
    walks every ordered pair of different cells once (an Euler circuit of the complete directed graph), row 1
    (MX/R180) the same walk reversed; kit cells around as in the stack array."""
    seq = pair_walk(list(gds))
    rows = [[(c, "R0" if i % 2 == 0 else "MY") for i, c in enumerate(seq)],
            [(c, "MX" if i % 2 == 0 else "R180") for i, c in enumerate(seq[::-1])]]
    return _array(name, gds, rows, out_dir)


FILLS = ("kuls_fill_x1", "kuls_fill_x2")


# the kit cell a filler puts in a gap of one site: a single-height cell, so in a double-height row it stands in
# both halves (docs/frame.md, "Checks that hold the frame")
KIT_FILL = "sg13g2_fill_1"


def build_row_mixed(gds: dict, out_dir: Path, name: str = "kuls_row_arr_mixed") -> Tuple[str, Path]:
    """Every cell of `gds` beside every other (the pair walk), abutted and with each fill of FILLS (which `gds`
    must hold) between each two; R0/MY and MX/R180 rows of each. Then the same walk with the kit's KIT_FILL
    between each two and at both row ends (nothing beyond them: a row's end), between a band of kuls_fill_x1 and
    one of kuls_fill_x2 as wide, so that a kit fill stands between, over and under tapless fills (module doc)."""
    missing = [f for f in FILLS if f not in gds]
    if missing:
        raise RuntimeError(f"the row array needs the fills {missing}")
    seq = pair_walk(list(gds))
    rows = []
    for fill in (None,) + FILLS + (KIT_FILL,):
        slots = [KIT_FILL] if fill == KIT_FILL else []
        for i, c in enumerate(seq):
            if fill and i:
                slots.append(fill)
            slots.append(c)
        slots += [KIT_FILL] if fill == KIT_FILL else []
        rows.append([(c, "R0" if i % 2 == 0 else "MY") for i, c in enumerate(slots)])
        rows.append([(c, "MX" if i % 2 == 0 else "R180") for i, c in enumerate(slots[::-1])])
    sites = {c: _sites(path, c) for c, path in gds.items()}
    width = sum(sites.get(c, 1) for c, _ in rows[-1])          # KIT_FILL: one site
    band = lambda f: [(f, "R0")] * (width // sites[f]) + [("kuls_fill_x1", "R0")] * (width % sites[f])
    rows[-2:] = [band("kuls_fill_x1"), *rows[-2:], band("kuls_fill_x2")]
    bare = {len(rows) - 3, len(rows) - 2}                      # the kit-fill rows end in KIT_FILL, bare
    return _array(name, gds, rows, out_dir, bare=bare)


def _sites(path: Path, cell: str) -> int:
    """A cell's width in sites, from its PR boundary."""
    ly = db.Layout()
    ly.read(str(path))
    c = ly.cell(cell)
    if c is None:
        raise RuntimeError(f"{path} has no cell {cell}")
    w = _bnd_width(c, ly.layer(*load_rules().layers["prBoundary.bnd"]))
    return int(round(w * ly.dbu / F.SITE_W))


def pair_walk(cells: List[str]) -> List[str]:
    """A sequence in which each ordered pair (a, b) of different cells follows each other exactly once
    (Hierholzer's circuit on the complete directed graph; one cell alone: itself)."""
    if len(cells) < 2:
        return list(cells)
    out_edges = {c: [d for d in cells if d != c] for c in cells}
    stack, walk = [cells[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def _array(name: str, gds: dict, rows: list, out_dir: Path, bare: set = frozenset()) -> Tuple[str, Path]:
    """Rows of (cell, orientation) slots from y = 0 up (double height each), kit cells at both ends of each row
    (not of the rows numbered in `bare`: their ends are a row's end) and kit rows under and over the block;
    written to out_dir/<name>.gds with only the array's hierarchy. A slot may hold a single-height kit cell
    (sg13g2_*): it stands in both halves, as a placer puts it there (R0 under MX; MY under R180)."""
    rules = load_rules()
    bnd = rules.layers["prBoundary.bnd"]
    ly = db.Layout()
    for cell, path in gds.items():
        ly.read(str(path))
        if ly.cell(cell) is None:
            raise RuntimeError(f"{path} has no cell {cell}")
    kit = db.Layout()
    kit.read(str(kit_gds()))
    # copy the kit cells we use into our layout (test array only)
    kitcells = {}
    in_rows = {c for row in rows for c, _ in row if c.startswith("sg13g2_")}
    for n in KIT_CELLS + tuple(sorted(in_rows - set(KIT_CELLS))):
        dst = ly.create_cell(n)
        dst.copy_tree(kit.cell(n))
        kitcells[n] = dst
    bl = ly.layer(*bnd)
    dbu = ly.dbu
    H = int(round(F.CELL_H / dbu))
    RH = int(round(F.ROW_H / dbu))
    top = ly.create_cell(name)
    k = [0]

    def next_kit():
        c = kitcells[KIT_CELLS[k[0] % len(KIT_CELLS)]]
        k[0] += 1
        return c

    def place(c: db.Cell, x: int, y: int, rot: str) -> int:
        """Place cell c with its boundary's lower-left at (x, y_row) in orientation rot; returns width."""
        w = _bnd_width(c, bl)
        h = c.bbox_per_layer(bl).height()
        tr = {"R0": db.Trans(0, False, x, y), "MX": db.Trans(0, True, x, y + h),
              "MY": db.Trans(2, True, x + w, y), "R180": db.Trans(2, False, x + w, y + h)}[rot]
        top.insert(db.CellInstArray(c.cell_index(), tr))
        return w

    def kit_row(x0: int, x1: int, y: int, rot: str) -> None:
        x = x0
        while x < x1:
            x += place(next_kit(), x, y, rot)

    # beside our cells: the kit cells whose wells reach farthest toward us (NW.b1 from our VDDL well)
    reach = kit_nwell_reach(kit)
    toward_right = kit.cell(max(reach, key=lambda n: (reach[n][1], n))).name
    toward_left = kit.cell(max(reach, key=lambda n: (reach[n][0], n))).name
    for n in {toward_right, toward_left} - set(kitcells):
        kitcells[n] = ly.create_cell(n)
        kitcells[n].copy_tree(kit.cell(n))

    def kit_side(x_right_edge: int, y: int, left: bool) -> int:
        """Kit R0 cell (bottom half) and kit MX cell (top half) beside a double-height slot at y: one the
        farthest-reaching well cell, one from the tiled set."""
        ws = []
        for dy, rot in ((0, "R0"), (RH, "MX")):
            c = kitcells[toward_right if left else toward_left] if dy == 0 else next_kit()
            w = _bnd_width(c, bl)
            place(c, x_right_edge - w if left else x_right_edge, y + dy, rot)
            ws.append(w)
        return max(ws)

    right = 0
    for r_i, row in enumerate(rows):
        y = r_i * H
        x = 0
        for cell, rot in row:
            if cell in kitcells:      # a kit cell in both halves of the double-height slot
                place(kitcells[cell], x, y, "MY" if rot in ("MY", "R180") else "R0")
                x += place(kitcells[cell], x, y + RH, "R180" if rot in ("MY", "R180") else "MX")
            else:
                x += place(ly.cell(cell), x, y, rot)
        if r_i not in bare:
            kit_side(0, y, left=True)
            kit_side(x, y, left=False)
        right = max(right, x)
    # kit rows below and above the whole block, spanning it and its side cells
    widest = max(_bnd_width(c, bl) for c in kitcells.values())   # reach past the side cells
    span0, span1 = -widest, right + widest
    kit_row(span0, span1, -RH, "MX")                 # VSS on top, meets our bottom edge
    kit_row(span0, span1, len(rows) * H, "R0")       # VSS at the bottom, meets our top edge
    path = out_dir / f"{name}.gds"
    out_dir.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    ly.write(str(path), opt)
    return name, path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--gds", default=None)
    ap.add_argument("--out-dir", default=None)
    ap.add_argument("--mixed", nargs="+", metavar="CELL", help="instead: the mixed array of these cells "
                    "(GDS from build/<cell>/<cell>.gds)")
    ap.add_argument("--row-mixed", nargs="+", metavar="CELL", help="instead: the row array of these cells, the "
                    "fills among them (GDS from build/<cell>/<cell>.gds)")
    a = ap.parse_args(argv)
    if a.row_mixed:
        out_dir = Path(a.out_dir) if a.out_dir else REPO / "build" / "arrays"
        name, path = build_row_mixed({c: REPO / "build" / c / f"{c}.gds" for c in a.row_mixed}, out_dir)
        print(f"{path} (top {name})")
        return 0
    if a.mixed:
        out_dir = Path(a.out_dir) if a.out_dir else REPO / "build" / "arrays"
        name, path = build_mixed({c: REPO / "build" / c / f"{c}.gds" for c in a.mixed}, out_dir)
        print(f"{path} (top {name})")
        return 0
    gds = Path(a.gds) if a.gds else REPO / "build" / a.cell / f"{a.cell}.gds"
    out_dir = Path(a.out_dir) if a.out_dir else REPO / "build" / a.cell
    for name, path in build_arrays(a.cell, gds, out_dir):
        print(f"{path} (top {name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
