"""A stand-in of kuls_tscwls_x1 in the frame of docs/frame.md, drawn with klayout.db, for the LEF, pin-access
and XOR tests (it is not a working circuit and is never committed as GDS).

- 20 sites wide (9.60 um) x 7.56 um, PR boundary 189/4.
- Metal1 rails 0.44 um (8/0 + 8/2 + 8/25 labels): VSS at y=0 and y=7.56, VDD at y=3.78, with stubs.
- VDDL: Metal3 stripes 0.40 um centred on y=1.89 and y=5.67 (30/0 + 30/2 + 30/25).
- A: Metal1 bar over two Metal2 tracks (x=0.48, 0.96) on the Metal1 track y=1.26, contacted to a poly gate that
  crosses two Activ areas (gate area 0.13 x (0.50 + 0.80) = 0.169 um^2).
- X: Metal1 vertical bar centred on the Metal2 track x=8.64, contacted to a source/drain area of 0.97 x 0.80.
- Internal net: two Metal1 islands joined by a Metal2 strap through two Via1 (all OBS).

    python tests/cases/lef_standin.py OUT.gds [--cell NAME]
"""
from __future__ import annotations

import sys
from pathlib import Path

W, H = 9600, 7560


def draw(cell_name: str = "kuls_tscwls_x1", a_box=(370, 1110, 1550, 1410)):
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell_name)

    def box(ld, *b):
        c.shapes(ly.layer(*ld)).insert(db.Box(*b))

    def text(ld, s, x, y):
        c.shapes(ly.layer(*ld)).insert(db.Text(s, db.Trans(x, y)))

    M1, M1P, M1T = (8, 0), (8, 2), (8, 25)
    M3, M3P, M3T = (30, 0), (30, 2), (30, 25)
    box((189, 4), 0, 0, W, H)
    for name, y in (("VSS", 0), ("VDD", 3780), ("VSS", 7560)):
        for ld in (M1, M1P):
            box(ld, 0, y - 220, W, y + 220)
        text(M1T, name, W // 2, y)
    box(M1, 1920, 2600, 2180, 3560)        # VDD stub down to a PMOS source
    box(M1, 6000, 220, 6260, 1000)         # VSS stub
    for y in (1890, 5670):
        for ld in (M3, M3P):
            box(ld, 0, y - 200, W, y + 200)
        text(M3T, "VDDL", W // 2, y)
    # A
    for ld in (M1, M1P):
        box(ld, *a_box)
    text(M1T, "A", (a_box[0] + a_box[2]) // 2, (a_box[1] + a_box[3]) // 2)
    box((5, 0), 700, 200, 830, 3300)       # GatPoly gate line
    box((5, 0), 620, 1110, 910, 1410)      # poly pad under the A contact
    box((6, 0), 685, 1180, 845, 1340)      # Cont poly - A
    box((1, 0), 400, 300, 1200, 800)       # Activ (n)
    box((1, 0), 400, 2300, 1200, 3100)     # Activ (p)
    # X
    for ld in (M1, M1P):
        box(ld, 8520, 600, 8760, 3200)
    text(M1T, "X", 8640, 1900)
    box((1, 0), 7800, 300, 9300, 1100)     # Activ
    box((5, 0), 8200, 100, 8330, 1300)     # gate splits it; right S/D 0.97 x 0.80
    box((6, 0), 8560, 620, 8720, 780)      # Cont S/D - X
    # internal net on Metal1 + Via1 + Metal2 (OBS)
    box(M1, 3000, 1000, 3300, 3000)
    box(M1, 5000, 1000, 5300, 3000)
    box((10, 0), 3000, 2450, 5300, 2750)
    box((19, 0), 3055, 2505, 3245, 2695)
    box((19, 0), 5055, 2505, 5245, 2695)
    return ly, c


def write(path: Path, cell_name: str = "kuls_tscwls_x1", **kw) -> Path:
    ly, _ = draw(cell_name, **kw)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


if __name__ == "__main__":
    args = sys.argv[1:]
    cell = "kuls_tscwls_x1"
    if "--cell" in args:
        i = args.index("--cell")
        cell = args[i + 1]
        del args[i:i + 2]
    print(write(Path(args[0]), cell))
