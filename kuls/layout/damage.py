"""Damaged copies of a generated cell, for the sign-off gates' negative tests (and for benches that want them).

Each function takes the generator output (kuls.layout.gen.Gen, unchanged) and returns a damaged copy (a Gen
whose shapes differ); ``write(copy, path, name)`` writes it as GDS. Positions come from the generator's own
placement (columns, gate pads, drawn wires), so the damages follow the layout when it changes.

DRC:
- ``spacing_cut(g, "Metal1", "M1_b")``: the closest pair of different-net shapes on a layer is brought to
  exactly one grid step (0.005 um) under the rule by growing one shape toward the other.
LVS:
- ``remove_contact(g, "MC5.D")``: removes the contact(s) of one terminal column (MC5's drain has one);
- ``cut_feedback(g)``: cuts the VOB wire to MC5's gate contact (MC5's gate then floats: VOB -> MC5 cut);
  ``cut_feedback(g, tie="VSS")`` also ties MC5's gate to VSS (series PMOS always on, for benches);
- ``swap_inputs(g)``: MC2's gate is cut off A and wired to VINB, MC1's gate cut off VINB and wired to A;
- ``cut_node(g, "VZ")``: cuts an inner node's Metal2 run in two.

    python -m kuls.layout.damage --cell kuls_tscwls_x1 --out-dir build/kuls_tscwls_x1/damaged
"""
from __future__ import annotations

import argparse
import copy
import sys
from pathlib import Path
from typing import Dict, List, Tuple

import klayout.db as db

from kuls.layout import frame as F
from kuls.layout.gen import Gen, LayoutError, REPO, generate, nm, write_gds


def _clone(g: Gen) -> Gen:
    c = copy.copy(g)
    c.shapes = {k: v.dup() for k, v in g.shapes.items()}
    c.notes = list(g.notes)
    return c


def _sub(g: Gen, layer: str, box: db.Box, net: str | None = None) -> int:
    """Remove box from a layer (all nets or one); returns how many nets lost area."""
    n = 0
    for (ly, nt), reg in list(g.shapes.items()):
        if ly != layer or (net is not None and nt != net):
            continue
        before = reg.area()
        new = reg - db.Region(box)
        if new.area() != before:
            n += 1
        g.shapes[(ly, nt)] = new
    return n


# ---------------------------------------------------------------------------------------------- DRC
def spacing_cut(g: Gen, layer: str = "Metal1", rule: str = "M1_b", grid: int = 5) -> Gen:
    """Bring the closest different-net pair of `layer` shapes (not already under rule - grid) to exactly
    rule - grid apart (grid=0: to exactly the rule, which may be a pair already there)."""
    d = _clone(g)
    target = g.R.nm(rule) - grid
    nets = sorted({n for (ly, n) in g.shapes if ly == layer})
    regs = {n: g.region(layer, n).merged() for n in nets}
    best = None
    act = g.region("Activ").merged()
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            # candidates: pairs within three times the rule (the closest one is moved)
            eps = regs[a].separation_check(regs[b], 3 * g.R.nm(rule), False, db.Metrics.Projection)
            for ep in eps.each():
                e1, e2 = ep.first, ep.second
                if e1.dx() != 0 and e1.dy() != 0:
                    continue
                dist = ep.distance()
                if dist < target or (grid > 0 and dist == target):
                    continue
                # keep off the transistors: the grown strip must not touch Activ
                if act.interacting(db.Region(ep.bbox())).count() and layer == "GatPoly":
                    continue
                if best is None or dist < best[0]:
                    best = (dist, a, e1, e2)
    if best is None:
        raise LayoutError(f"no {layer} spacing to cut")
    dist, net, e1, e2 = best
    grow = dist - target
    if e1.dy() == 0:      # horizontal edges: vertical gap
        x0, x1 = sorted((max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x)),
                         min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))))
        y = e1.p1.y
        box = db.Box(x0, y, x1, y + grow) if e2.p1.y > y else db.Box(x0, y - grow, x1, y)
    else:
        y0, y1 = sorted((max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y)),
                         min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))))
        x = e1.p1.x
        box = db.Box(x, y0, x + grow, y1) if e2.p1.x > x else db.Box(x - grow, y0, x, y1)
    d.add(layer, net, box)
    d.notes.append(f"damage: {layer} {net} grown by {grow} nm at {box}: spacing {dist} -> {target} nm "
                   f"({rule} = {g.R.nm(rule)} nm)")
    d.damage = dict(kind="spacing_cut", layer=layer, rule=rule, net=net, before=dist, after=target)
    return d


# ---------------------------------------------------------------------------------------------- LVS
def remove_contact(g: Gen, term: str = "MC5.D") -> Gen:
    """Remove the contact(s) of one terminal column ("DEV.D"/"DEV.S"/"DEV.G" for the gate contact)."""
    d = _clone(g)
    h = g.ca // 2
    if term.endswith(".G"):
        p = g.pads[term[:-2]]
        boxes = [db.Box(p.x - h, p.y - h, p.x + h, p.y + h)]
        net = p.net
    else:
        c = g.term_cols(term)[0]
        boxes = [db.Box(c.x - h, y - h, c.x + h, y + h) for y in c.conts]
        net = c.net
    for b in boxes:
        if not _sub(d, "Cont", b):
            raise LayoutError(f"no contact at {b}")
    d.notes.append(f"damage: {len(boxes)} contact(s) of {term} ({net}) removed")
    d.damage = dict(kind="remove_contact", term=term, net=net, contacts=len(boxes))
    return d


def _wire_segments(g: Gen, net: str, layer: str) -> List[Tuple[Tuple[int, int], Tuple[int, int]]]:
    segs = []
    for n, ly, pts in g.wires:
        if n == net and ly == layer:
            segs += list(zip(pts, pts[1:]))
    return segs


def _cut_at(d: Gen, net: str, layer: str, seg, gap: int) -> db.Box:
    (x0, y0), (x1, y1) = seg
    lay = "Metal2" if layer == "M2" else "Metal1"
    half_w = 2 * d.m2w          # wider than the wire: the cut takes it whole
    if x0 == x1:
        ym = (y0 + y1) // 2
        box = db.Box(x0 - half_w, ym - gap // 2, x0 + half_w, ym + gap // 2)
    else:
        xm = (x0 + x1) // 2
        box = db.Box(xm - gap // 2, y0 - half_w, xm + gap // 2, y0 + half_w)
    if not _sub(d, lay, box, net):
        raise LayoutError(f"nothing of {net} on {lay} at {box}")
    return box


def cut_feedback(g: Gen, device: str = "MC5", net: str = "VOB", tie: str | None = None) -> Gen:
    """Cut the wire that brings `net` to `device`'s gate contact (its Metal2 riser), mid-way. The gate then
    floats; with tie="VSS" its stub is also wired (Metal2 straight down, Via1 on the VSS rail) to VSS, so the
    series PMOS stays on (the mirror without its VOB control)."""
    d = _clone(g)
    p = g.pads[device]
    segs = [s for s in _wire_segments(g, net, "M2") if p.x == s[0][0] == s[1][0] and p.y in (s[0][1], s[1][1])]
    if not segs:
        raise LayoutError(f"no {net} Metal2 riser on {device}'s gate contact")
    box = _cut_at(d, net, "M2", segs[0], 2 * g.R.nm("Mn_b"))
    d.notes.append(f"damage: {net} -> {device} gate cut at {box}")
    if tie is not None:
        if tie != "VSS":
            raise LayoutError("cut_feedback: tie must be None or 'VSS'")
        lbl = "dmg_tie"
        _jumper(d, lbl, [(p.x, p.y), (p.x, 0)], "Metal2")
        _via(d, "Via1", lbl, p.x, 0, g.v1)
        d.notes.append(f"damage: {device} gate tied to VSS")
    d.damage = dict(kind="cut_feedback", device=device, net=net, at=str(box), tie=tie)
    return d


def cut_node(g: Gen, net: str = "VZ", layer: str = "M2") -> Gen:
    """Cut the longest drawn run of an inner node in two."""
    d = _clone(g)
    segs = _wire_segments(g, net, layer)
    if not segs:
        raise LayoutError(f"no {layer} wire of {net}")
    seg = max(segs, key=lambda s: abs(s[0][0] - s[1][0]) + abs(s[0][1] - s[1][1]))
    box = _cut_at(d, net, layer, seg, 2 * g.R.nm("Mn_b"))
    d.notes.append(f"damage: {net} cut at {box}")
    d.damage = dict(kind="cut_node", net=net, at=str(box))
    return d


def _isolate_gate(d: Gen, dev: str) -> Tuple[int, int, int, int]:
    """Cut device `dev`'s fingers off the shared gate bar they hang on; returns its island's x-range and the
    bar's y-range."""
    fs = sorted((f for f in d.fingers if f.dev == dev), key=lambda f: f.gx)
    net = d.devs[dev].g
    pad = d.pads[dev]
    pp = d.ca // 2 + d.R.nm("Cnt_d")
    ylo, yhi = pad.y - pp, pad.y + pp
    lo = fs[0].gx - fs[0].l // 2
    hi = fs[-1].gx + fs[-1].l // 2
    others = [f for f in d.fingers if f.dev != dev and d.devs[f.dev].g == net]
    # slot on each side between this device's fingers and the rest of the bar (other fingers / contact pad)
    left = [f.gx + f.l // 2 for f in others if f.gx < lo] + ([pad.x + pp] if pad.x < lo else [])
    right = [f.gx - f.l // 2 for f in others if f.gx > hi] + ([pad.x - pp] if pad.x > hi else [])
    if left:
        _sub(d, "GatPoly", db.Box(max(left), ylo, lo, yhi), net)
    if right:
        _sub(d, "GatPoly", db.Box(hi, ylo, min(right), yhi), net)
    return lo, hi, ylo, yhi


def _jumper(d: Gen, net_label: str, pts: List[Tuple[int, int]], layer: str) -> None:
    w = d.m2w
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        d.add(layer, net_label, db.Box(min(x0, x1) - w // 2, min(y0, y1) - w // 2,
                                       max(x0, x1) + w // 2, max(y0, y1) + w // 2))


def _via(d: Gen, layer: str, net: str, x: int, y: int, size: int) -> None:
    d.add(layer, net, db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def _gate_tap(d: Gen, dev: str, x: int, y: int, island: Tuple[int, int, int, int], net: str) -> None:
    """A new poly contact for `dev`'s (isolated) gate at (x, y): poly strap from its island, contact, Metal1
    pad, Via1 and a Metal2 landing."""
    lo, hi, ylo, yhi = island
    pp = d.ca // 2 + d.R.nm("Cnt_d")
    d.add("GatPoly", "dmg_" + dev, db.Box(min(lo, x - pp), ylo, max(hi, x + pp), yhi))
    d.add("GatPoly", "dmg_" + dev, db.Box(x - pp, min(y, ylo) - pp, x + pp, max(y, yhi) + pp))
    _via(d, "Cont", net, x, y, d.ca)
    _via(d, "Metal1", net, x, y, d.ca + 2 * d.R.nm("M1_c1") + 2 * d.R.nm("V1_c1"))
    _via(d, "Via1", net, x, y, d.v1)
    _via(d, "Metal2", net, x, y, d.v1 + 2 * d.R.nm("M2_c1"))


def swap_inputs(g: Gen, a_dev: str = "MC2", b_dev: str = "MC1") -> Gen:
    """Exchange the gate nets of a_dev (gate A) and b_dev (gate VINB) in the layout: each device's fingers are
    cut off their bar and given a contact of their own, wired (Metal2/Metal3 jumpers) to the other's net."""
    d = _clone(g)
    na, nb = g.devs[a_dev].g, g.devs[b_dev].g
    ia = _isolate_gate(d, a_dev)
    ib = _isolate_gate(d, b_dev)
    H = nm(F.CELL_H)
    # tap points: beside each island, just outside the leftmost / rightmost cell content
    clear = g.m1w + g.R.nm("M1_b") + g.R.nm("Cnt_a") + 2 * g.R.nm("Cnt_d")   # a tap clear of the outer columns
    xa = min(c.x for c in g.cols) - clear - g.R.nm("M1_b")  # left of everything
    xb = max(c.x for c in g.cols) + clear
    ya = (ia[2] + ia[3]) // 2
    yb = (ib[2] + ib[3]) // 2
    _gate_tap(d, a_dev, xa, ya, ia, "dmg_a")
    _gate_tap(d, b_dev, xb, yb, ib, "dmg_b")
    # wire a_dev's new contact to the other net (nb) and b_dev's to na, on Metal3 (free but the VDDL stripes),
    # landing on Metal1 of the target nets through Via2/Metal2/Via1 stacks
    v2 = g.R.nm("Vn_a")
    # two Metal3 lanes under the first VDDL stripe, a Metal3 space apart
    ylo_stripe = nm(F.VDDL_Y[0]) - nm(F.VDDL_W) // 2
    ylane_b = ylo_stripe - g.R.nm("Mn_b") - g.m2w
    ylane_a = ylane_b - g.R.nm("Mn_b") - g.m2w
    tgt_b = next(c for c in g.cols if c.net == nb and c.row == "NB")   # a column of nb (VINB) in the NB row
    # na (A) is reached at the far (left) end of its Metal1 wire, away from other nets' Metal2
    wa = min((pt for n, ly, pts in g.wires if n == na and ly == "M1" for pt in pts), key=lambda p: p[0])
    for (x_from, y_from, x_to, y_to, lane, lbl) in (
            (xa, ya, tgt_b.x, tgt_b.conts[-1], ylane_a, "dmg_a"),
            (xb, yb, wa[0], wa[1], ylane_b, "dmg_b")):
        for (x, y) in ((x_from, y_from), (x_to, y_to)):
            _jumper(d, lbl, [(x, y), (x, lane)], "Metal2")
            _via(d, "Via2", lbl, x, lane, v2)
            _via(d, "Via1", lbl, x, y, g.v1)
        _jumper(d, lbl, [(x_from, lane), (x_to, lane)], "Metal3")
    d.notes.append(f"damage: gates of {a_dev} ({na}) and {b_dev} ({nb}) exchanged")
    d.damage = dict(kind="swap_inputs", devices=[a_dev, b_dev], nets=[na, nb])
    return d


DAMAGES = {
    "spacing_m1": lambda g: spacing_cut(g, "Metal1", "M1_b"),
    "spacing_poly": lambda g: spacing_cut(g, "GatPoly", "Gat_b"),
    "no_contact": lambda g: remove_contact(g, "MC5.D"),
    "feedback_cut": cut_feedback,
    "feedback_cut_vss": lambda g: cut_feedback(g, tie="VSS"),
    "inputs_swapped": swap_inputs,
    "node_cut": lambda g: cut_node(g, "VZ"),
}


def write(d: Gen, path: Path, name: str) -> Path:
    return write_gds(d, path, name)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--cdl", default=None)
    ap.add_argument("--out-dir", default=None)
    ap.add_argument("--only", nargs="*", default=None)
    a = ap.parse_args(argv)
    g = generate(a.cell, a.cdl)
    out = Path(a.out_dir) if a.out_dir else REPO / "build" / a.cell / "damaged"
    for key, fn in DAMAGES.items():
        if a.only and key not in a.only:
            continue
        d = fn(g)
        p = write(d, out / f"{a.cell}_{key}.gds", a.cell)
        print(f"{p}: {d.notes[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
