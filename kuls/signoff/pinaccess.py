"""Pin access: on-grid Metal2 access points of every signal pin, read from the cell's LEF.

An access point is a crossing of a vertical Metal2 track x and a horizontal Metal1 track y (the frame: Metal2
pitch 0.48 offset 0, Metal1 pitch 0.42 offset 0, both from the cell origin; as in the kit's tech LEF) where
- a Via1 cut (V1_a square) centred there has its Metal1 enclosure (V1_c on two opposite sides, V1_c1 on the
  other two, either way round) inside the pin's Metal1 (the union of its PORT rectangles);
- its Metal2 landing (the cut + Mn_c across the vertical track, M2.c1 along it, at least Mn_a wide) keeps Mn_b
  from every Metal2 shape in the cell (OBS and other pins) and stays inside the cell's x span;
- the cut keeps V1_b from every Via1 of the cell (OBS).
Rule values come from kuls.rules when it provides R, else from the kit deck's sg13g2_tech_default.json.
A signal pin passes with >= 2 access points. The JSON also gives the distinct Metal2 tracks per pin, and the
worst case on the ORFS platform's own track grid ($FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl), whose
Metal2 pitch (0.42) is not a divisor of the site width, so its phase to the cell changes with placement: every
phase on the 5 nm grid is tried and the minimum is reported (information; the gate is the frame's grid).

    python -m kuls.signoff.pinaccess --lef cells/<c>/<c>.lef --cell <c> [--json build/results/pinaccess_<c>.json]
Exit 1 if any signal pin has fewer than 2 access points; with --openroad also if OpenROAD's pin access (FlexPA)
did not run, finds fewer than 2 on-grid points, or finds other on-grid points than the script.

A row cell (MACRO CLASS CORE SPACER or CORE WELLTAP: the tap, a fill) has no signal pin to reach; it passes when
it leaves the router every track through it: no Metal2 or Via1 in its LEF (PORT or OBS), so that each Metal2
track of the frame grid crossing the cell is free over its whole height (counted in the JSON), and OpenROAD
reads the LEF and places two instances of it (its FlexPA run then has no pin to report). A cell of any other
class without a signal pin fails.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from kuls.views import lef as lefw

ROOT = Path(__file__).resolve().parents[2]
STEP = 5  # manufacturing grid, nm
FRAME_GRID = {"m2_x_pitch": 480, "m2_x_offset": 0, "m1_y_pitch": 420, "m1_y_offset": 0}
RULE_NAMES = ["V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b", "Mn_c", "M2_c1"]  # kit names (M2.c1: deck-coded)


def rules() -> dict[str, int]:
    """Rule values in nm under the kit's names."""
    vals = None
    try:
        from kuls.rules import load_rules  # noqa: PLC0415
        _R = load_rules()
        vals = {k: float(_R[k]) for k in RULE_NAMES}
    except Exception:
        decks = lefw.pdk_root() / "libs.tech/klayout/tech/drc/rule_decks"
        d = json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]
        vals = {}
        maximal = None
        for k in RULE_NAMES:
            if k in d:
                vals[k] = float(d[k])
                continue
            # not in the json (M2_c1): the deck writes it into the rule's message, e.g.
            # output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (...) = 0.05")
            maximal = maximal or (decks / "sg13g2_maximal.drc").read_text()
            name = k.replace("_", ".")
            m = re.search(r'output\("' + re.escape(name) + r'",\s*"[^"]*=\s*([0-9.]+)"\)', maximal)
            if not m:
                raise KeyError(f"rule {k} ({name}) neither in the json nor in sg13g2_maximal.drc")
            vals[k] = float(m.group(1))
    return {k: int(round(v * 1000)) for k, v in vals.items()}


def orfs_tracks() -> dict | None:
    """Metal2 vertical and Metal1 horizontal track pitch/offset of the ORFS platform's make_tracks.tcl."""
    fh = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    p = Path(fh) / "platforms/ihp-sg13g2/make_tracks.tcl"
    if not p.exists():
        return None
    t = {}
    for line in p.read_text().splitlines():
        m = re.match(r"make_tracks\s+(\w+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)",
                     line.strip())
        if m:
            t[m.group(1)] = [int(round(float(v) * 1000)) for v in m.groups()[1:]]
    if "Metal1" not in t or "Metal2" not in t:
        return None
    return {"m2_x_pitch": t["Metal2"][1], "m2_x_offset": t["Metal2"][0],
            "m1_y_pitch": t["Metal1"][3], "m1_y_offset": t["Metal1"][2], "source": str(p)}


def _dist(a, b) -> float:
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def _inside(box, rects) -> bool:
    return any(box[0] >= r[0] and box[1] >= r[1] and box[2] <= r[2] and box[3] <= r[3] for r in rects)


class Cell:
    def __init__(self, lef_text: str, cell: str, R: dict[str, int] | None = None):
        import klayout.db as db
        self.db = db
        macros = lefw.parse_lef(lef_text)
        if cell not in macros:
            raise lefw.LefError(f"no MACRO {cell}")
        m = macros[cell]
        self.name = cell
        self.w = int(round(m.size[0] * 1000))
        self.h = int(round(m.size[1] * 1000))
        nm = lambda r: tuple(int(round(v * 1000)) for v in r)  # noqa: E731
        self.pins = {n: {lay: [nm(r) for r in rs] for lay, rs in p["layers"].items()} for n, p in m.pins.items()}
        self.use = {n: p["use"] for n, p in m.pins.items()}
        self.obs = {lay: [nm(r) for r in rs] for lay, rs in m.obs.items()}
        self.R = R or rules()
        mm = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*CLASS\s+([^;]+);", lef_text, re.S | re.M)
        self.klass = " ".join(mm.group(1).split()) if mm else None

    def row_cell(self) -> bool:
        return self.klass in ("CORE SPACER", "CORE WELLTAP")

    def track_blockers(self) -> list[str]:
        """Metal2 / Via1 shapes of the LEF (PORT or OBS): each blocks a router's Metal2 track through the cell."""
        out = [f"OBS {lay} {r}" for lay in ("Metal2", "Via1") for r in self.obs.get(lay, [])]
        out += [f"pin {n} {lay} {r}" for n, lays in self.pins.items() for lay in ("Metal2", "Via1")
                for r in lays.get(lay, [])]
        return out

    def signal_pins(self) -> list[str]:
        return sorted(n for n, u in self.use.items() if u in (None, "SIGNAL", "CLOCK", "ANALOG"))

    def valid_lattice(self, pin: str):
        """Boolean lattice (5 nm) of Via1 centres that make a legal access into `pin`'s Metal1."""
        import numpy as np
        db, R = self.db, self.R
        rects = self.pins[pin].get("Metal1", [])
        if not rects:
            return None, 0, 0
        reg = db.Region()
        for r in rects:
            reg.insert(db.Box(*r))
        reg.merge()
        cut = R["V1_a"] // 2
        e1 = (cut + R["V1_c"], cut + R["V1_c1"])  # Metal1 half sizes: (narrow, endcap)
        m2w = max(R["Mn_a"], 2 * (cut + R["Mn_c"])) // 2
        m2l = cut + R["M2_c1"]
        m2_others = list(self.obs.get("Metal2", []))
        for n, lays in self.pins.items():
            if n != pin:
                m2_others += lays.get("Metal2", [])
        v1_others = list(self.obs.get("Via1", []))
        bb = reg.bbox()
        x0 = (bb.left // STEP) * STEP
        y0 = (bb.bottom // STEP) * STEP
        nx = (bb.right - x0) // STEP + 1
        ny = (bb.top - y0) // STEP + 1
        ok = np.zeros((nx, ny), dtype=bool)
        for i in range(nx):
            x = x0 + i * STEP
            if x - e1[0] < bb.left or x + e1[0] > bb.right:
                continue
            m2 = (x - m2w, 0, x + m2w, 0)
            if m2[0] < 0 or m2[2] > self.w:
                continue
            for j in range(ny):
                y = y0 + j * STEP
                if y - e1[0] < bb.bottom or y + e1[0] > bb.top:
                    continue
                p1 = (x - e1[0], y - e1[1], x + e1[0], y + e1[1])
                p2 = (x - e1[1], y - e1[0], x + e1[1], y + e1[0])
                inside = _inside(p1, rects) or _inside(p2, rects)
                if not inside:
                    inside = any((db.Region(db.Box(*p)) - reg).is_empty() for p in (p1, p2))
                if not inside:
                    continue
                pad = (x - m2w, y - m2l, x + m2w, y + m2l)
                if any(_dist(pad, o) < R["Mn_b"] for o in m2_others):
                    continue
                c = (x - cut, y - cut, x + cut, y + cut)
                if any(_dist(c, o) < R["V1_b"] for o in v1_others):
                    continue
                ok[i, j] = True
        return ok, x0, y0

    def count(self, pin: str, grid: dict, lattice=None) -> list[tuple[int, int]]:
        ok, x0, y0 = lattice or self.valid_lattice(pin)
        if ok is None:
            return []
        px, ox, py, oy = grid["m2_x_pitch"], grid["m2_x_offset"], grid["m1_y_pitch"], grid["m1_y_offset"]
        pts = []
        nx, ny = ok.shape
        xs = [x for x in range(x0, x0 + nx * STEP, STEP) if (x - ox) % px == 0]
        ys = [y for y in range(y0, y0 + ny * STEP, STEP) if (y - oy) % py == 0]
        for x in xs:
            for y in ys:
                if ok[(x - x0) // STEP, (y - y0) // STEP]:
                    pts.append((x, y))
        return pts

    def phase_sweep(self, pin: str, grid: dict, lattice=None) -> dict:
        """Min / max access-point count over every phase of `grid` against the cell (5 nm steps)."""
        ok, x0, y0 = lattice or self.valid_lattice(pin)
        if ok is None:
            return {"min": 0, "max": 0}
        px, py = grid["m2_x_pitch"] // STEP, grid["m1_y_pitch"] // STEP
        best, worst, worst_at = 0, None, None
        for a in range(px):
            for b in range(py):
                # lattice index i is x = x0 + i*STEP; tracks at phase (a, b) in absolute 5 nm units
                ia = (a - x0 // STEP) % px
                jb = (b - y0 // STEP) % py
                n = int(ok[ia::px, jb::py].sum())
                best = max(best, n)
                if worst is None or n < worst:
                    worst, worst_at = n, (a * STEP, b * STEP)
        return {"min": worst, "max": best, "min_at_track_phase_nm": list(worst_at)}


# ------------------------------------------------------------------------------ OpenROAD second opinion
_OR_SCRIPT = r"""
import json, sys
from openroad import Tech, Design
cfg = json.load(open(sys.argv[-1]))
tech = Tech()
for f in cfg["lefs"]:
    tech.readLef(f)
d = Design(tech)
d.readVerilog(cfg["verilog"])
d.link("top")
d.evalTclString('initialize_floorplan -die_area "0 0 %s %s" -core_area "0 0 %s %s" -site %s'
                % (cfg["die"][0], cfg["die"][1], cfg["die"][0], cfg["die"][1], cfg["site"]))
for line in cfg["tracks"]:
    d.evalTclString(line)
for name, (x, y), orient in cfg["place"]:
    d.evalTclString("place_inst -name %s -origin {%s %s} -orient %s -status FIRM" % (name, x, y, orient))
d.evalTclString("pin_access")
for ap in d.getBlock().getAccessPoints():
    p = ap.getPoint()
    x, y = (p.x(), p.y()) if hasattr(p, "x") else (p[0], p[1])
    print("KULSAP", ap.getMPin().getMTerm().getName(), x, y, flush=True)
"""


def fewest(configs: dict, pins) -> dict:
    """Per pin, the fewest access points OpenROAD found over the configurations (placement phases), by value."""
    return {p: min(v[p]["all"] for v in configs.values()) for p in pins}


def openroad_check(lef_path: Path, cell: str, pins: list[str], w: int, h: int, workdir: Path,
                   orfs: bool = True) -> dict:
    """Run OpenROAD's detailed-router pin access (FlexPA) on a tiny design of two instances of the cell.

    Two placements share one unique instance (their offset is a multiple of 3.36 um = lcm(0.48, 0.42)), so
    the block's access points all belong to that one unique instance; one OpenROAD run per configuration.
    Configurations: the frame's grid (Metal2 x 0.48, Metal1 y 0.42, offsets on the cell origin), counting the
    access points OpenROAD makes and those of them that lie on both tracks; and the ORFS platform's
    make_tracks.tcl at 7 x-phases (origin x = 3.36 + k*0.48) x 4 y-phases (row steps of 7.56) in R0 and MX."""
    import shutil
    import subprocess
    if shutil.which("openroad") is None:
        return {"ran": False, "why": "openroad not on PATH"}
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    # the LEFs the block flow reads: the ORFS platform's tech/stdcell LEF (else the kit's)
    plat_lef = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef"
    kit = plat_lef if (plat_lef / "sg13g2_tech.lef").exists() else lefw.pdk_root() / "libs.ref/sg13g2_stdcell/lef"
    lefs = [str(kit / "sg13g2_tech.lef"), str(kit / "sg13g2_stdcell.lef"), str(Path(lef_path).resolve())]
    conns = ", ".join(f".{p}(n_{p})" for p in pins)
    wires = ("  wire " + ", ".join(f"n_{p}" for p in pins) + ";\n") if pins else ""
    (workdir / "top.v").write_text("module top ();\n" + wires +
                                  f"  {cell} u0 ({conns});\n  {cell} u1 ({conns});\nendmodule\n")
    (workdir / "pa.py").write_text(_OR_SCRIPT)
    step = 3360
    dx = step * (-(-(w + 480) // step))
    x0, y0 = 3360, 7560
    die = ((x0 + 2 * dx + 3360) / 1000, (y0 + 2 * h + 7560) / 1000)
    og = orfs_tracks()
    plat = []
    if og:
        plat = [ln.strip() for ln in Path(og["source"]).read_text().splitlines() if ln.strip().startswith("make_tracks")]
    frame_tracks = [ln for ln in plat if not re.match(r"make_tracks (Metal1|Metal2) ", ln)]
    frame_tracks = ["make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42",
                    "make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"] + frame_tracks
    configs = [("frame", frame_tracks, x0, y0, "R0")]
    if plat and orfs:
        for orient in ("R0", "MX"):
            for k in range(7):
                for r in range(4):
                    configs.append((f"orfs_{orient}_x{k}_y{r}", plat, x0 + 480 * k, y0 + 7560 * r, orient))
    out = {"ran": True, "tech_lef": lefs[0], "configs": {}}
    for name, tracks, x, y, orient in configs:
        oy = y + (h if orient == "MX" else 0)  # place_inst -origin is the placed bbox's lower-left
        cfg = {"lefs": lefs, "verilog": str(workdir / "top.v"), "site": lefw.SITE_NAME,
               "die": [die[0], die[1] + 7.56 * 4], "tracks": tracks,
               "place": [["u0", [x / 1000, y / 1000], orient], ["u1", [(x + dx) / 1000, y / 1000], orient]]}
        cj = workdir / f"{name}.json"
        cj.write_text(json.dumps(cfg))
        try:
            r = subprocess.run(["openroad", "-python", "-exit", str(workdir / "pa.py"), str(cj)], cwd=workdir,
                               capture_output=True, text=True, timeout=1800, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            out["configs"][name] = {"error": "timeout"}
            continue
        (workdir / f"{name}.log").write_text(r.stdout + r.stderr)
        aps: dict[str, list] = {p: [] for p in pins}
        for line in r.stdout.splitlines():
            f = line.split()
            if len(f) == 4 and f[0] == "KULSAP" and f[1] in aps:
                aps[f[1]].append((int(f[2]), int(f[3])))
        if r.returncode != 0 and not any(aps.values()):
            out["configs"][name] = {"error": f"openroad exit {r.returncode}, see {workdir / (name + '.log')}"}
            continue
        entry = {p: {"all": len(v)} for p, v in aps.items()}
        if name == "frame":
            # points are relative to the instance origin in R0: on-grid = on both frame tracks
            for p, v in aps.items():
                entry[p]["on_frame_grid"] = sorted([x / 1000, y / 1000] for x, y in v if x % 480 == 0 and y % 420 == 0)
        out["configs"][name] = entry
    done = {k: v for k, v in out["configs"].items() if k.startswith("orfs") and "error" not in v}
    if done:
        out["orfs_min_all"] = fewest(done, pins)
    errs = [k for k, v in out["configs"].items() if "error" in v]
    if errs:
        out["errors"] = errs
    return out


def analyse(lef_text: str, cell: str, need: int = 2, sweep: bool = True, R: dict[str, int] | None = None) -> dict:
    c = Cell(lef_text, cell, R)
    res = {"cell": cell, "need": need, "grid": FRAME_GRID, "rules_nm": c.R, "pins": {}}
    og = orfs_tracks() if sweep else None
    if og:
        res["orfs_grid"] = og
    ok_all = True
    sig = c.signal_pins()
    if not sig and c.row_cell():
        blockers = c.track_blockers()
        p, o = FRAME_GRID["m2_x_pitch"], FRAME_GRID["m2_x_offset"]
        res["row_cell"] = {"class": c.klass, "metal2_tracks": len(range(-(-(0 - o) // p), (c.w - o) // p + 1)),
                           "blockers": blockers}
        if blockers:
            ok_all = False
            res["error"] = f"row cell ({c.klass}) blocks Metal2 tracks: {blockers[:5]}"
    elif not sig:
        ok_all = False
        res["error"] = f"no signal pin in the LEF, and CLASS {c.klass} is no row cell's (CORE SPACER / CORE WELLTAP)"
    for p in sig:
        lat = c.valid_lattice(p)
        pts = c.count(p, FRAME_GRID, lat)
        tracks = sorted({x for x, _ in pts})
        entry = {"count": len(pts), "m2_tracks": len(tracks),
                 "points_um": [[x / 1000, y / 1000] for x, y in pts], "pass": len(pts) >= need}
        if og:
            entry["orfs_grid_any_phase"] = c.phase_sweep(p, og, lat)
        res["pins"][p] = entry
        ok_all &= entry["pass"]
    res["pass"] = ok_all
    return res


def judge_openroad(res: dict, orr: dict, pins: list[str], need: int) -> None:
    """Fold OpenROAD's frame-grid run into `res`: it must have run, give >= need on-grid access points per pin,
    and the same on-grid points as the script. Two readings of the same rules that disagree mean one of them is
    wrong (a rule value, the Metal2 landing, a blockage missed): that fails until it is found, whichever side
    has the extra point."""
    fr = orr.get("configs", {}).get("frame", {}) if orr.get("ran") else {}
    if not orr.get("ran") or "error" in fr:
        res["pass"] = False
        res["error"] = f"OpenROAD pin access did not run: {orr.get('why') or fr.get('error')}"
        return
    nm = lambda pts: {(int(round(x * 1000)), int(round(y * 1000))) for x, y in pts}  # noqa: E731
    for p in pins:
        e = res["pins"][p]
        if p not in fr:
            e["pass"] = res["pass"] = False
            e["openroad_missing"] = True
            continue
        ours, theirs = nm(e["points_um"]), nm(fr[p]["on_frame_grid"])
        e["openroad_frame_grid_on_grid"] = len(theirs)
        e["openroad_frame_grid_all"] = fr[p]["all"]
        e["openroad_agrees_on_grid_points"] = ours == theirs
        if ours != theirs:
            e["only_script_um"] = sorted([x / 1000, y / 1000] for x, y in ours - theirs)
            e["only_openroad_um"] = sorted([x / 1000, y / 1000] for x, y in theirs - ours)
        if "orfs_min_all" in orr:
            e["openroad_orfs_grid_min_all"] = orr["orfs_min_all"][p]
        if len(theirs) < need or ours != theirs:
            e["pass"] = res["pass"] = False


def run(lef: Path, cell: str, need: int = 2, sweep: bool = True, openroad: bool = False,
        workdir: Path | None = None, R: dict[str, int] | None = None, orfs: bool = True) -> dict:
    """The whole check on one LEF; `R` replaces the script's rule values (tests), `orfs` adds the ORFS-grid runs."""
    text = Path(lef).read_text()
    res = analyse(text, cell, need, sweep, R)
    if openroad:
        c = Cell(text, cell, R)
        # no signal pin: no access point to count over the ORFS grid's phases, the frame run alone
        orr = openroad_check(Path(lef), cell, c.signal_pins(), c.w, c.h,
                             workdir or ROOT / "build/results" / f"pinaccess_{cell}_openroad",
                             orfs=orfs and bool(c.signal_pins()))
        res["openroad"] = orr
        judge_openroad(res, orr, c.signal_pins(), need)
    return res


def report_lines(res: dict) -> list[str]:
    cell, need, out = res["cell"], res["need"], []
    for p, e in res["pins"].items():
        extra = ""
        if "orfs_grid_any_phase" in e:
            s = e["orfs_grid_any_phase"]
            extra = f"; ORFS track grid: {s['min']}..{s['max']} over placement phases"
        if "openroad_frame_grid_all" in e:
            extra += (f"; OpenROAD: {e['openroad_frame_grid_on_grid']} on-grid of {e['openroad_frame_grid_all']} "
                      f"on the frame grid (same points: {e['openroad_agrees_on_grid_points']})")
        if "openroad_orfs_grid_min_all" in e:
            extra += f", >= {e['openroad_orfs_grid_min_all']} on the ORFS grid"
        out.append(f"pinaccess: {cell}.{p}: {e['count']} access points on {e['m2_tracks']} Metal2 track(s) "
                   f"(need {need}){extra}")
        if e.get("openroad_agrees_on_grid_points") is False:
            out.append(f"pinaccess: {cell}.{p}: FAIL the script and OpenROAD disagree: only the script "
                       f"{e['only_script_um']}, only OpenROAD {e['only_openroad_um']} (um)")
    if "error" in res:
        out.append(f"pinaccess: {cell}: {res['error']}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--json")
    ap.add_argument("--need", type=int, default=2)
    ap.add_argument("--no-sweep", action="store_true",
                    help="skip the ORFS-grid phase sweep (the script's and, with --openroad, OpenROAD's runs)")
    ap.add_argument("--openroad", action="store_true", help="add OpenROAD's pin access (FlexPA) as a second opinion")
    a = ap.parse_args(argv)
    out = Path(a.json) if a.json else ROOT / "build/results" / f"pinaccess_{a.cell}.json"
    res = run(Path(a.lef), a.cell, a.need, not a.no_sweep, a.openroad, out.parent / f"pinaccess_{a.cell}_openroad",
              orfs=not a.no_sweep)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1) + "\n")
    for line in report_lines(res):
        print(line)
    print(f"pinaccess: {a.cell}: {'PASS' if res['pass'] else 'FAIL'} -> {out}")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
