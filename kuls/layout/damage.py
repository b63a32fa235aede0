"""Damaged copies of a generated cell, for the sign-off gates' negative tests (and for benches that want them).

Each function takes the generator output (kuls.layout.gen.Gen, unchanged) and returns a damaged copy (a Gen
whose shapes differ); ``write(copy, path, name)`` writes it as GDS. Positions come from the generator's own
placement (columns, gate contacts, drawn wires), so the damages follow the layout when it changes. A damage that
rewires relabels what it moved (the copy's shapes carry the nets the damage means) and is checked like the
generator's own output (``check_nets``: no two nets touch, no via lands on another net); a cut is checked to
split its net into exactly one piece more.

DRC:
- ``spacing_cut(g, "Metal1", "M1_b")``: the closest pair of different-net shapes on a layer is brought to
  exactly one grid step (0.005 um) under the rule by growing one shape toward the other; with ``other`` (a second
  layer and net) the closest pair of a shape of the layer and one of that net: ``spacing_psd`` grows the band's
  pSD toward the VDD n-tap (pSD.d1), the tap's spacing cut (it has no poly and no close Metal1).
LVS:
Each family's sites are in FAMILIES (TSCWLS: MC5, VOB, MC2/MC1, VZ; WLS: MW5, MW1/MW2, VZ); DAMAGES picks them
by the cell's name, so every cell of a family gets the same damages.
- ``remove_contact(g, "MC5.D")``: removes the contact(s) of one terminal column (MC5's drain has one);
  ``remove_contact(g, "tie:VDD")`` every contact of a supply's tie strip(s) (the tap's no_contact: its VDD well
  then floats, which the ties check of LVS sees);
- ``cut_feedback(g)``: cuts the VOB wire beside MC5's gate contact (MC5's gate then floats: VOB -> MC5 cut);
  ``cut_feedback(g, tie="VSS")`` also wires MC5's gate to VSS (series PMOS always on, for benches);
- ``swap_inputs(g)``: the core's complementary inputs exchanged: MC2's gate cut off VIN and wired to VINB,
  MC1's cut off VINB and wired to VIN (swap_inputs says why these two);
- ``cut_node(g, "VZ")``: cuts an inner node's longest Metal2 run in two.
Jumpers (swap_inputs, the VSS tie) are found on Metal2/Metal3 by a small grid search over the cell's own
coordinates, clear of every other net by Mn.b; the copies need not pass DRC otherwise.

    python -m kuls.layout.damage --cell kuls_tscwls_x1 --out-dir build/kuls_tscwls_x1/damaged
"""
from __future__ import annotations

import argparse
import copy
import re
import sys
from pathlib import Path
from typing import Dict, List, Tuple

import klayout.db as db

from kuls.layout import frame as F
from kuls.layout.cdl import MOS, read_subckt
from kuls.layout.gen import Gen, LayoutError, REPO, generate, nm, write_gds


def _clone(g: Gen) -> Gen:
    c = copy.copy(g)
    c.shapes = {k: v.dup() for k, v in g.shapes.items()}
    c.notes = list(g.notes)
    c.wires = list(g.wires)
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
def spacing_cut(g: Gen, layer: str = "Metal1", rule: str = "M1_b", grid: int = 5, other: str | None = None,
                other_net: str | None = None) -> Gen:
    """Bring the closest different-net pair of `layer` shapes (not already under rule - grid) to exactly
    rule - grid apart (grid=0: to exactly the rule, which may be a pair already there). With `other` (a second
    layer, its shapes of net `other_net`): the closest pair of a `layer` shape and such an `other` shape instead,
    the `layer` shape grown (an implant toward a tie, e.g. pSD toward the n-tap: pSD.d1)."""
    d = _clone(g)
    target = g.R.nm(rule) - grid
    nets = sorted({n for (ly, n) in g.shapes if ly == layer})
    regs = {n: g.region(layer, n).merged() for n in nets}
    pairs = [(a, regs[a], b, regs[b]) for i, a in enumerate(nets) for b in nets[i + 1:]]
    if other is not None:
        mine = g.region(layer).merged()
        pairs = [("", mine, other_net, g.region(other, other_net).merged())]
    best = None
    act = g.region("Activ").merged()
    for a, ra, b, rb in pairs:
        # candidates: pairs within three times the rule (the closest one is moved)
        eps = ra.separation_check(rb, 3 * g.R.nm(rule), False, db.Metrics.Projection)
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
        raise LayoutError(f"no {layer} spacing to cut" + (f" toward {other} of {other_net}" if other else ""))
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
    """Remove the contact(s) of one terminal column ("DEV.D"/"DEV.S"/"DEV.G" for the gate contact), or ("tie:NET")
    every contact of the tie strip(s) of supply NET (the body that tie holds is then on no net: no device
    terminal is rewired, the ties check must see it)."""
    d = _clone(g)
    h = g.ca // 2
    if term.startswith("tie:"):
        net = term[4:]
        tie = g.region("Activ", net).merged()
        conts = g.region("Cont", net).merged() & tie
        if conts.is_empty():
            raise LayoutError(f"{g.s.cell}: no tie contact of {net}")
        boxes = [p.bbox() for p in conts.each()]
        for b in boxes:
            _sub(d, "Cont", b, net)
        d.notes.append(f"damage: {len(boxes)} contact(s) of the {net} tie removed")
        d.damage = dict(kind="remove_contact", term=term, net=net, contacts=len(boxes), rewired={})
        return d
    # the terminals the contact served are left on a net of their own (the column's diffusion, or the gate)
    if term.endswith(".G"):
        p = g.pads[term[:-2]]
        boxes = [db.Box(p.x - h, p.y - h, p.x + h, p.y + h)]
        net = p.net
        terms = [f"{dv}.G" for dv, q in g.pads.items() if q is p]
    else:
        c = g.term_cols(term)[0]
        boxes = [db.Box(c.x - h, y - h, c.x + h, y + h) for y in c.conts]
        net = c.net
        terms = sorted({f"{dv}.{t}" for dv, t in c.terms})
    for b in boxes:
        if not _sub(d, "Cont", b):
            raise LayoutError(f"no contact at {b}")
    d.notes.append(f"damage: {len(boxes)} contact(s) of {term} ({net}) removed")
    d.damage = dict(kind="remove_contact", term=term, net=net, contacts=len(boxes),
                    rewired={t: f"{net}_open" for t in terms})
    return d


# ---------------------------------------------------------------------------------------------- nets
_LAYERS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
_LINKS = (("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"),
          ("Via2", "Metal3"))
_VIAS = (("Cont", ("GatPoly", "Metal1")), ("Via1", ("Metal1", "Metal2")), ("Via2", ("Metal2", "Metal3")))

Island = Dict[str, db.Region]


def _flood(regs: Island, layer: str, seed: db.Region) -> Island:
    """The shapes of regs (one net, merged per layer) connected to seed on `layer` through the conductor stack."""
    comp = {ly: db.Region() for ly in _LAYERS}
    comp[layer] = regs[layer].interacting(seed)
    grown = True
    while grown:
        grown = False
        for a, b in _LINKS:
            for x, y in ((a, b), (b, a)):
                if comp[x].is_empty():
                    continue
                new = (comp[y] + regs[y].interacting(comp[x])).merged()
                if new.count() != comp[y].count():
                    comp[y], grown = new, True
    return comp


def _components(d: Gen, net: str) -> List[Island]:
    """The connected pieces of a net's drawn shapes (poly, contacts, Metal1..3 and vias; not through Activ)."""
    regs = {ly: d.region(ly, net).merged() for ly in _LAYERS}
    left = {ly: regs[ly].dup() for ly in _LAYERS}
    out = []
    while True:
        ly0 = next((ly for ly in _LAYERS if not left[ly].is_empty()), None)
        if ly0 is None:
            return out
        comp = _flood(regs, ly0, db.Region(next(left[ly0].each())))
        out.append(comp)
        for ly in _LAYERS:
            left[ly] -= comp[ly]


def _move(d: Gen, isl: Island, old: str, new: str) -> None:
    """Relabel an island of `old` as net `new` (so that check_shorts sees the connectivity the damage means)."""
    for ly, reg in isl.items():
        if reg.is_empty():
            continue
        d.shapes[(ly, old)] = d.region(ly, old) - reg
        d.shapes.setdefault((ly, new), db.Region()).insert(reg)


def check_nets(d: Gen) -> None:
    """The copy's drawn nets as labelled: no two nets touch on a conductor (kuls.layout.gen's check_shorts), and
    no contact or via of one net lands on another net's poly or metal. A damage relabels what it rewires, so a
    jumper that shorts anything it should not fails here."""
    d.check_shorts()
    for via, sides in _VIAS:
        for (ly, n), reg in d.shapes.items():
            if ly != via or not n or reg.is_empty():
                continue
            for (ly2, n2), reg2 in d.shapes.items():
                if ly2 in sides and n2 and n2 != n and reg2.interacting(reg).count():
                    hit = (reg2 & reg).bbox()
                    raise LayoutError(f"{via} of {n} lands on {ly2} of {n2} near {hit}")


def _pad_half(d: Gen, dev: str) -> Tuple[int, int]:
    """Half extents (x, y) of a gate contact's Metal1 pad, as kuls.layout.gen draws it."""
    p = d.pads[dev]
    ln = max(d.m1_min_len, d.m1w)
    return (p.half_x, d.m1w // 2) if d.s.gate_of(p.dev).pad == "h" else (d.m1w // 2, ln // 2)


def _on_segment(pt, a, b) -> bool:
    return (a[0] == b[0] == pt[0] and min(a[1], b[1]) <= pt[1] <= max(a[1], b[1])) or \
        (a[1] == b[1] == pt[1] and min(a[0], b[0]) <= pt[0] <= max(a[0], b[0]))


def _gate_island(d: Gen, dev: str) -> Tuple[Island, int]:
    """The piece of the gate net holding `dev`'s gate contact, and how many pieces the net has."""
    p = d.pads[dev]
    h = d.ca // 2
    comps = _components(d, p.net)
    seed = db.Region(db.Box(p.x - h, p.y - h, p.x + h, p.y + h))
    mine = [c for c in comps if c["Cont"].interacting(seed).count()]
    if len(mine) != 1:
        raise LayoutError(f"{dev}: gate contact of {p.net} not found")
    return mine[0], len(comps)


def _terminals(d: Gen, comp: Island) -> List[str]:
    """The device terminals ("DEV.T") whose contacts a piece of a net holds (diffusion columns, gate contacts)."""
    h = d.ca // 2
    conts = comp["Cont"]

    def holds(x, y):
        return conts.interacting(db.Region(db.Box(x - h, y - h, x + h, y + h))).count() > 0

    out = {f"{dv}.{t}" for c in d.cols if any(holds(c.x, y) for y in c.conts) for dv, t in c.terms}
    out |= {f"{dv}.G" for dv, p in d.pads.items() if holds(p.x, p.y)}
    return sorted(out)


def _cut_gate_off(d: Gen, dev: str) -> Tuple[Island, List[db.Box]]:
    """Cut every drawn wire of `dev`'s gate net where it leaves `dev`'s gate contact, right beside the contact's
    own metal (its Metal1 pad, or the Via1 end cap of a Metal2 wire), two spacings long. Checked: the net falls
    into one piece more, and the piece with the contact holds no other contact (a gate contact shared with a
    facing device by design stays shared). Returns that piece and the cuts."""
    p = d.pads[dev]
    net = p.net
    _, n_before = _gate_island(d, dev)
    pad = (p.x, p.y)
    hx, hy = _pad_half(d, dev)
    cuts = []
    for n, layer, pts in d.wires:
        if n != net:
            continue
        lay = "Metal2" if layer == "M2" else "Metal1"
        sp = d.R.nm("Mn_b" if layer == "M2" else "M1_b")
        for a, b in zip(pts, pts[1:]):
            if a == b or not _on_segment(pad, a, b):
                continue
            for far in (a, b):
                if far == pad:
                    continue
                ux, uy = (far[0] > p.x) - (far[0] < p.x), (far[1] > p.y) - (far[1] < p.y)
                own = d.m2_end if layer == "M2" else (hx if ux else hy)
                dist = abs(far[0] - p.x) + abs(far[1] - p.y)
                # stop short of the far point's own metal (a via end cap or a pad, taken as large as this one)
                stop = min(own + 2 * sp, dist - max(d.m2_end, d.m1w // 2, hx, hy))
                if stop - own < sp:
                    raise LayoutError(f"{dev}: no room to cut {net} beside its gate contact toward {far}")
                across = 2 * d.m2w
                if ux:
                    x0, x1 = sorted((p.x + ux * own, p.x + ux * stop))
                    box = db.Box(x0, p.y - across, x1, p.y + across)
                else:
                    y0, y1 = sorted((p.y + uy * own, p.y + uy * stop))
                    box = db.Box(p.x - across, y0, p.x + across, y1)
                if (lay, box) not in cuts:
                    cuts.append((lay, box))
    if not cuts:
        raise LayoutError(f"{dev}: no drawn wire of {net} reaches its gate contact")
    for lay, box in cuts:
        if not _sub(d, lay, box, net):
            raise LayoutError(f"{dev}: nothing of {net} on {lay} at {box}")
    isl, n_after = _gate_island(d, dev)
    conts = isl["Cont"].count()
    if n_after != n_before + 1 or conts != 1:
        raise LayoutError(f"{dev}: cutting {net} beside its gate contact left {n_after} pieces (was {n_before}), "
                          f"{conts} contacts on the gate's piece")
    return isl, [b for _, b in cuts]


# ---------------------------------------------------------------------------------------------- jumpers
_ROUTE = ("Metal2", "Metal3")


def _nodes_in(nodes: List[Tuple[int, int]], reg: db.Region) -> set:
    """The grid points (x, y) inside (or on) reg."""
    if reg.is_empty():
        return set()
    pts = db.Region()
    for x, y in nodes:
        pts.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    return {(b.center().x, b.center().y) for b in (q.bbox() for q in pts.interacting(reg).each())}


def _connect(d: Gen, isl: Island, net: str, step: Tuple[int, int] = (120, 105)) -> List[Tuple[int, int, int]]:
    """Wire an island (already labelled `net`) to the rest of `net` on Metal2/Metal3: the cheapest path (length,
    bends, vias) over a grid of the cell's own coordinates (columns, contacts, gate contacts, wire points, and
    finer steps between them) that keeps Mn.b from every other net's Metal2/Metal3, from a Via1 on the island's
    Metal1 (or its Metal2) to a Via1 on the net's Metal1 (or its Metal2/Metal3). Draws it labelled `net`;
    returns the path's corners (x, y, layer index in _ROUTE). The grid step stays far under the blocked zones'
    width (2 (Mn.b + wire/2)), so free grid points at both ends make a free segment."""
    import heapq

    r = d.R.nm
    w, e, sp = d.m2w, d.m2_end, r("Mn_b")
    enc = d.v1 // 2 + r("V1_c")
    W, H = d.width, nm(F.CELL_H)
    foreign = {ly: db.Region() for ly in _ROUTE}
    for (ly, n), reg in d.shapes.items():
        if ly in foreign and n != net:
            foreign[ly] += reg
    wire_bl = {ly: foreign[ly].sized(sp + w // 2 - 1) for ly in _ROUTE}
    via_bl = {ly: foreign[ly].sized(sp + e - 1) for ly in _ROUTE}
    rest = {ly: d.region(ly, net) - isl[ly] for ly in ("Metal1", "Metal2", "Metal3")}

    xs = set(range(0, W + 1, step[0])) | {c.x for c in d.cols} | {p.x for p in d.pads.values()}
    ys = set(range(0, H + 1, step[1])) | {y for c in d.cols for y in c.conts} | {p.y for p in d.pads.values()}
    for _, _, pts in d.wires:
        xs |= {x for x, _ in pts}
        ys |= {y for _, y in pts}
    X = sorted(x for x in xs if 0 <= x <= W)
    Y = sorted(y for y in ys if 0 <= y <= H)
    nodes = [(x, y) for x in X for y in Y]
    wire_ok = {ly: set(nodes) - _nodes_in(nodes, wire_bl[ly]) for ly in _ROUTE}
    via_ok = {ly: set(nodes) - _nodes_in(nodes, via_bl[ly]) for ly in _ROUTE}
    # ends: (layer index, needs a Via1 down to Metal1)
    src = {(xy, 0): True for xy in _nodes_in(nodes, isl["Metal1"].sized(-enc)) if xy in via_ok["Metal2"]}
    src.update({(xy, 0): False for xy in _nodes_in(nodes, isl["Metal2"]) if xy in wire_ok["Metal2"]})
    dst = {(xy, 0): True for xy in _nodes_in(nodes, rest["Metal1"].sized(-enc)) if xy in via_ok["Metal2"]}
    dst.update({(xy, 0): False for xy in _nodes_in(nodes, rest["Metal2"]) if xy in wire_ok["Metal2"]})
    dst.update({(xy, 1): False for xy in _nodes_in(nodes, rest["Metal3"]) if xy in wire_ok["Metal3"]})
    if not src or not dst:
        raise LayoutError(f"jumper to {net}: no free end on the island ({len(src)}) or on the net ({len(dst)})")
    ix = {x: i for i, x in enumerate(X)}
    iy = {y: j for j, y in enumerate(Y)}
    bend, via = 2 * sp, 4 * sp
    heap, best, prev = [], {}, {}
    for (xy, L) in src:
        st = (ix[xy[0]], iy[xy[1]], L, 0)
        best[st] = 0
        prev[st] = None
        heapq.heappush(heap, (0, st))
    goal = None
    while heap:
        cost, st = heapq.heappop(heap)
        if cost > best.get(st, 1 << 62):
            continue
        i, j, L, dr = st
        xy = (X[i], Y[j])
        if (xy, L) in dst:
            goal = st
            break
        moves = []
        for di, dj, nd in ((1, 0, 1), (-1, 0, 1), (0, 1, 2), (0, -1, 2)):
            a, b = i + di, j + dj
            if 0 <= a < len(X) and 0 <= b < len(Y) and (X[a], Y[b]) in wire_ok[_ROUTE[L]]:
                c = abs(X[a] - X[i]) + abs(Y[b] - Y[j]) + (bend if dr and dr != nd else 0)
                moves.append(((a, b, L, nd), c))
        if xy in via_ok["Metal2"] and xy in via_ok["Metal3"]:
            moves.append(((i, j, 1 - L, 0), via))
        for nst, c in moves:
            if cost + c < best.get(nst, 1 << 62):
                best[nst] = cost + c
                prev[nst] = st
                heapq.heappush(heap, (cost + c, nst))
    if goal is None:
        raise LayoutError(f"jumper to {net}: no path clear of the other nets")
    path = []
    st = goal
    while st is not None:
        path.append((X[st[0]], Y[st[1]], st[2]))
        st = prev[st]
    path.reverse()
    v1_src = src[((path[0][0], path[0][1]), path[0][2])]
    v1_dst = dst[((path[-1][0], path[-1][1]), path[-1][2])]
    # corners: the ends, layer changes and bends
    keep = [path[0]]
    for k in range(1, len(path) - 1):
        a, b, c = keep[-1], path[k], path[k + 1]
        if a[2] != b[2] or b[2] != c[2] or not ((a[0] == b[0] == c[0]) or (a[1] == b[1] == c[1])):
            keep.append(b)
    if len(path) > 1:
        keep.append(path[-1])
    vias = [(a[0], a[1]) for a, b in zip(keep, keep[1:]) if a[2] != b[2]]
    ends = {(keep[0][0], keep[0][1]), (keep[-1][0], keep[-1][1])} | set(vias)
    landed = set()
    for a, b in zip(keep, keep[1:]):
        if a[2] != b[2] or a[:2] == b[:2]:
            continue
        lay = _ROUTE[a[2]]
        ea = e if a[:2] in ends else w // 2
        eb = e if b[:2] in ends else w // 2
        (x0, y0), (x1, y1) = a[:2], b[:2]
        if x0 == x1:
            (lo, elo), (hi, ehi) = sorted(((y0, ea), (y1, eb)))
            d.add(lay, net, db.Box(x0 - w // 2, lo - elo, x0 + w // 2, hi + ehi))
        else:
            (lo, elo), (hi, ehi) = sorted(((x0, ea), (x1, eb)))
            d.add(lay, net, db.Box(lo - elo, y0 - w // 2, hi + ehi, y0 + w // 2))
        landed |= {(a[0], a[1], lay), (b[0], b[1], lay)}
    v1 = d.v1 // 2
    v2 = r("Vn_a") // 2
    land = [(x, y, "Metal2") for x, y in vias] + [(x, y, "Metal3") for x, y in vias]
    for (x, y, _), need in ((keep[0], v1_src), (keep[-1], v1_dst)):
        if need:
            d.add("Via1", net, db.Box(x - v1, y - v1, x + v1, y + v1))
            land.append((x, y, "Metal2"))
    for x, y in vias:
        d.add("Via2", net, db.Box(x - v2, y - v2, x + v2, y + v2))
    for x, y, lay in land:      # a via with no wire of its own on that layer gets a square landing
        if (x, y, lay) not in landed:
            d.add(lay, net, db.Box(x - e, y - e, x + e, y + e))
    return keep


def _note_path(keep) -> str:
    return " -> ".join(f"({x / 1000:.3f},{y / 1000:.3f} {_ROUTE[L]})" for x, y, L in keep)


# ---------------------------------------------------------------------------------------------- LVS damages
def cut_feedback(g: Gen, device: str = "MC5", net: str = "VOB", tie: str | None = None) -> Gen:
    """Cut the wire that brings `net` to `device`'s gate contact, right beside the contact: the gate then floats
    (checked: the gate's piece of the net holds its contact only). With tie="VSS" that piece is also wired by a
    jumper (Metal2/Metal3 clear of every other net) to VSS, so the series PMOS stays on (the mirror without its
    VOB control, for benches)."""
    d = _clone(g)
    if g.devs[device].g != net:
        raise LayoutError(f"cut_feedback: {device}'s gate is {g.devs[device].g}, not {net}")
    isl, cuts = _cut_gate_off(d, device)
    d.notes.append(f"damage: {net} -> {device} gate cut at {', '.join(map(str, cuts))}")
    path = None
    if tie is not None:
        if tie != "VSS":
            raise LayoutError("cut_feedback: tie must be None or 'VSS'")
        _move(d, isl, net, tie)
        path = _connect(d, isl, tie)
        d.notes.append(f"damage: {device} gate tied to {tie} by {_note_path(path)}")
    check_nets(d)
    d.damage = dict(kind="cut_feedback", device=device, net=net, at=[str(b) for b in cuts], tie=tie,
                    jumper=path, rewired={t: tie or f"{net}_cut" for t in _terminals(d, isl)})
    return d


def cut_node(g: Gen, net: str = "VZ", layer: str = "M2") -> Gen:
    """Cut the longest drawn run of an inner node in two (checked: the net falls into one piece more)."""
    d = _clone(g)
    segs = [s for n, ly, pts in g.wires if n == net and ly == layer for s in zip(pts, pts[1:])]
    if not segs:
        raise LayoutError(f"no {layer} wire of {net}")
    seg = max(segs, key=lambda s: abs(s[0][0] - s[1][0]) + abs(s[0][1] - s[1][1]))
    (x0, y0), (x1, y1) = seg
    gap, half_w = 2 * g.R.nm("Mn_b"), 2 * g.m2w      # wider than the wire: the cut takes it whole
    if x0 == x1:
        ym = (y0 + y1) // 2
        box = db.Box(x0 - half_w, ym - gap // 2, x0 + half_w, ym + gap // 2)
    else:
        xm = (x0 + x1) // 2
        box = db.Box(xm - gap // 2, y0 - half_w, xm + gap // 2, y0 + half_w)
    n_before = len(_components(d, net))
    if not _sub(d, "Metal2" if layer == "M2" else "Metal1", box, net):
        raise LayoutError(f"nothing of {net} on {layer} at {box}")
    pieces = _components(d, net)
    if len(pieces) != n_before + 1:
        raise LayoutError(f"cut of {net} at {box} left {len(pieces)} pieces (was {n_before})")
    # the piece cut off: the one of the two at the cut with fewer terminals
    at = db.Region(box.enlarged(1, 1))
    two = sorted((_terminals(d, c) for c in pieces if c["Metal2" if layer == "M2" else "Metal1"].interacting(at).count()),
                 key=len)
    d.notes.append(f"damage: {net} cut at {box}")
    d.damage = dict(kind="cut_node", net=net, at=str(box), rewired={t: f"{net}_cut" for t in two[0]})
    return d


def swap_inputs(g: Gen, a_dev: str = "MC2", b_dev: str = "MC1") -> Gen:
    """Exchange the gate nets of a_dev and b_dev: each gate contact is cut off its own net (beside the contact,
    see _cut_gate_off) and wired by a jumper (Metal2/Metal3, clear of every other net) to the other's net.

    kuls_tscwls_x1: MC2's gate goes from VIN to VINB and MC1's from VINB to VIN; MC6 and MI2 stay on VINB. MC2 and
    MC1 are the paper's complementary input pair of the Wilson-mirror core (MC2 on IN pulls VC, the mirror's
    output; MC1 on INB pulls VN, its input branch through MC5): exchanging them swaps the two inputs the core
    compares, which is what "inputs swapped" means for this circuit. MC6 is the second stage's pull-down, not a
    core input, so it keeps VINB (with MC1 it is one of VINB's three core gates; taking MC1 keeps both nets'
    fan-out counts unchanged, so only which device sits where tells the netlists apart)."""
    na, nb = g.devs[a_dev].g, g.devs[b_dev].g
    if na == nb:
        raise LayoutError(f"swap_inputs: {a_dev} and {b_dev} share the gate net {na}")
    # the first jumper may pass where the second must start (kuls_wls_x1: MW1's jumper to VINB runs by MW2's
    # small gate pad): then the two are drawn in the other order
    for first_a in (True, False):
        d = _clone(g)
        isl_a, cut_a = _cut_gate_off(d, a_dev)
        isl_b, cut_b = _cut_gate_off(d, b_dev)
        _move(d, isl_a, na, nb)
        _move(d, isl_b, nb, na)
        try:
            if first_a:
                pa = _connect(d, isl_a, nb)
                pb = _connect(d, isl_b, na)
            else:
                pb = _connect(d, isl_b, na)
                pa = _connect(d, isl_a, nb)
            break
        except LayoutError:
            if not first_a:
                raise
    check_nets(d)
    d.notes.append(f"damage: gates of {a_dev} ({na} -> {nb}, cut at {', '.join(map(str, cut_a))}, jumper "
                   f"{_note_path(pa)}) and {b_dev} ({nb} -> {na}, cut at {', '.join(map(str, cut_b))}, jumper "
                   f"{_note_path(pb)}) exchanged")
    d.damage = dict(kind="swap_inputs", devices=[a_dev, b_dev], nets=[na, nb],
                    rewired={**{t: nb for t in _terminals(d, isl_a)}, **{t: na for t in _terminals(d, isl_b)}})
    return d


def rewired_reference(text: str, rewired: Dict[str, str]) -> str:
    """A reference netlist (the CDL's M lines or Hdl21's X-style SPICE, "x<dev>" then "+ d g s b") with the
    terminals a damage rewired ({"DEV.T": net}) moved to the given nets: the netlist the damaged copy should
    match exactly, so that a test can tell the damage from an accidental short or open."""
    pos = {"D": 0, "G": 1, "S": 2, "B": 3}
    todo = {}
    for key, net in rewired.items():
        dev, t = key.split(".")
        todo.setdefault(dev, {})[pos[t]] = net
    done = set()

    def nets(dev, found):
        for i, n in todo.get(dev, {}).items():
            found[i] = n
        done.add(dev)
        return found

    out = []
    lines = text.split("\n")
    for i, line in enumerate(lines):
        t = line.split()
        if t and t[0][:1] in "mM" and t[0][1:] in todo:                 # CDL: Mname d g s b model ...
            t[1:5] = nets(t[0][1:], t[1:5])
            line = " ".join(t)
        elif t and t[0][:1] == "+" and i and lines[i - 1].strip()[:1] in "xX" and lines[i - 1].strip()[1:] in todo:
            t[1:5] = nets(lines[i - 1].strip()[1:], t[1:5])             # SPICE: x<dev> / "+ d g s b"
            line = " ".join(t) + " "
        out.append(line)
    if done != set(todo):
        raise LayoutError(f"rewired_reference: no device line for {sorted(set(todo) - done)}")
    return "\n".join(out)


# ---------------------------------------------------------------------------------------------- schematic
# Damages of the reference netlist (the layout stays the cell's own) that LVS alone must fail: its subckt line
# with two ports exchanged, and one device's W or L just past an LVS path's tolerance. Each takes and returns the
# text of a CDL (M lines) or of Hdl21's X-style SPICE ("x<dev>", "+ d g s b", "+ model", "+ w='..u' l='..u' ...").
def swap_ports(text: str, top: str, a: str, b: str) -> str:
    """The netlist with ports a and b exchanged on top's .SUBCKT line (its '+' continuations included)."""
    out, head, done = [], False, False
    for line in text.split("\n"):
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1:2] == [top] and not done:
            head = done = True
            line = " ".join(t[:2] + [b if x == a else a if x == b else x for x in t[2:]])
        elif head and line.startswith("+"):
            line = "+ " + " ".join(b if x == a else a if x == b else x for x in line[1:].split()) + " "
        else:
            head = False
        out.append(line)
    new = "\n".join(out)
    if a == b or sorted(read_subckt(new, top)[0]) != sorted(read_subckt(text, top)[0]) or new == text:
        raise LayoutError(f"swap_ports: {a} and {b} are not two ports of {top}")
    return new


def _device_lines(lines: List[str], dev: str) -> List[int]:
    """Indices of device `dev`'s lines: its M or x line and the '+' continuations after it."""
    for i, line in enumerate(lines):
        t = line.split()
        if t and t[0] in (f"M{dev}", f"m{dev}", f"x{dev}", f"X{dev}"):
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                j += 1
            return list(range(i, j))
    raise LayoutError(f"no device line of {dev}")


def _size_re(key: str) -> re.Pattern:
    return re.compile(rf"(?<![A-Za-z]){key}=('?)([0-9.eE+-]+)u('?)")


def size(text: str, dev: str, key: str) -> float:
    """Device `dev`'s w or l in um, as its line writes it (in u)."""
    lines = text.split("\n")
    found = [m.group(2) for i in _device_lines(lines, dev) for m in _size_re(key).finditer(lines[i])]
    if len(found) != 1:
        raise LayoutError(f"{len(found)} {key}= of device {dev} found, not one")
    return float(found[0])


def resize(text: str, dev: str, key: str, value: float) -> str:
    """The netlist with device `dev`'s w or l (`key`) set to `value` um (its M line, or its x<dev> lines)."""
    if key not in ("w", "l"):
        raise LayoutError(f"resize: {key!r} is not w or l")
    size(text, dev, key)          # exactly one to change
    lines = text.split("\n")
    for i in _device_lines(lines, dev):
        lines[i] = _size_re(key).sub(lambda m: f"{key}={m.group(1)}{value:g}u{m.group(3)}", lines[i])
    return "\n".join(lines)


def past_tolerance(value: float, tol: float, grid: float = F.GRID) -> Dict[str, float]:
    """The grid values about `value` (um) that bound a relative tolerance `tol` on each side: the farthest still
    inside it however the difference is referred (to either value) and the first past it so; `None` where a grid
    value lies between the two readings (that side has no unambiguous case)."""
    k = round(value / grid)
    out = {}
    for side, sgn in (("low", -1), ("high", 1)):
        n, within = 0, value
        while True:
            v = round((k + sgn * (n + 1)) * grid, 6)
            d = abs(v - value)
            if d <= tol * min(v, value) * (1 - 1e-9):
                within, n = v, n + 1
                continue
            past = v if d > tol * max(v, value) * (1 + 1e-9) else None
            break
        out[f"{side}_within"], out[f"{side}_past"] = within, past
    return out


def _first_device(text: str, top: str):
    mos = [e for e in read_subckt(text, top)[1] if MOS.match(e[2])]
    if not mos:
        raise LayoutError(f"{top}: no device to resize")
    return mos[0][0].removeprefix("M").removeprefix("x").removeprefix("X")


# the schematic damages each cell's reference gets: (netlist text, top) -> damaged text
SCHEMATIC_DAMAGES = {
    # its first two ports exchanged (a shifter's A and X, a row cell's VDD and VDDL)
    "ports_exchanged": lambda text, top: swap_ports(text, top, *read_subckt(text, top)[0][:2]),
    # its first device's W one grid step wider: past the KLayout path's (exact) compare
    "size_past_tolerance": lambda text, top: resize(text, _first_device(text, top), "w",
                                                    round(size(text, _first_device(text, top), "w") + F.GRID, 6)),
}


# Where each family's damages strike (device and net names of its Hdl21 source). TSCWLS (x1, x2): MC5's drain
# contact (VN, the mirror's input branch), the VOB -> MC5 feedback, the complementary input pair MC2/MC1, VZ.
# WLS: MW5's drain contact (VN), its input pair MW1 (VIN, left branch) / MW2 (VINB, pulls VZ) -- the asymmetric
# core's two inputs -- and VZ, the node the mirror charges (MW4's drain to MW5's gate and the buffer). WLS has
# no feedback wire of its own to cut: MW5's gate is VZ itself, the paper's negative feedback.
# The tap (no device): its VDD n-tap's contacts (the VDD well then floats: the ties check must see it), and its
# DRC spacing the band's pSD to that n-tap (pSD.d1: the strip's implant must stay N+); it has no poly, and no two
# nets' Metal1 within three times M1.b of each other.
FAMILIES = {
    "tscwls": {"contact": "MC5.D", "feedback": ("MC5", "VOB"), "swap": ("MC2", "MC1"), "node": "VZ"},
    "wls": {"contact": "MW5.D", "feedback": None, "swap": ("MW1", "MW2"), "node": "VZ"},
    "tap": {"contact": "tie:VDD", "feedback": None, "swap": None, "node": None},
}


def family(g: Gen) -> dict:
    """The damage sites of g's cell, by its family (kuls_<family>_x<drive>)."""
    cell = g.s.cell
    fam = cell.removeprefix("kuls_").rsplit("_", 1)[0]
    if fam not in FAMILIES:
        raise LayoutError(f"{cell}: no damage sites for family {fam!r} (known: {', '.join(FAMILIES)})")
    return FAMILIES[fam]


def _feedback(g: Gen, tie: str | None = None) -> Gen:
    fb = family(g)["feedback"]
    if fb is None:
        raise LayoutError(f"{g.s.cell}: its family has no feedback wire to cut")
    return cut_feedback(g, fb[0], fb[1], tie=tie)


DAMAGES = {
    "spacing_m1": lambda g: spacing_cut(g, "Metal1", "M1_b"),
    "spacing_poly": lambda g: spacing_cut(g, "GatPoly", "Gat_b"),
    "spacing_psd": lambda g: spacing_cut(g, "pSD", "pSD_d1", other="Activ", other_net="VDD"),
    "no_contact": lambda g: remove_contact(g, family(g)["contact"]),
    "feedback_cut": _feedback,
    "feedback_cut_vss": lambda g: _feedback(g, tie="VSS"),
    "inputs_swapped": lambda g: _site(g, "swap", lambda v: swap_inputs(g, *v)),
    "node_cut": lambda g: _site(g, "node", lambda v: cut_node(g, v)),
}


def _site(g: Gen, key: str, fn):
    v = family(g)[key]
    if v is None:
        raise LayoutError(f"{g.s.cell}: its family has no {key} site")
    return fn(v)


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
        try:
            d = fn(g)
        except LayoutError as e:
            if "its family has no" in str(e) or "spacing to cut" in str(e):     # not a damage of this cell
                print(f"{a.cell} {key}: {e}")
                continue
            raise
        p = write(d, out / f"{a.cell}_{key}.gds", a.cell)
        print(f"{p}: {d.notes[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
