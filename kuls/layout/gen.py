"""klayout.db layout generator: stick diagram (kuls.sticks) + CDL sizes + kit rules -> GDS in the KULS frame.

Every dimension comes from the kit's rule table (kuls.rules) or from the frame constants (kuls.layout.frame);
device sizes come from the CDL. Internally all numbers are integer nanometres (dbu 0.001 um).

Usage: python -m kuls.layout.gen --cell kuls_tscwls_x1 [--cdl X.cdl] [--out build/<cell>/<cell>.gds]
"""
from __future__ import annotations

import argparse
import importlib.util
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Tuple

import klayout.db as db

from kuls.rules import Rules, load_rules
from kuls.sticks import Chain, Gate, Route, Stick
from kuls.layout import frame as F
from kuls.layout.cdl import Device, read_cdl

REPO = Path(__file__).resolve().parents[2]


def nm(um: float) -> int:
    return int(round(um * 1000))


def snap(v: float, grid: int = 5) -> int:
    return int(round(v / grid)) * grid


def snap_up(v: float, grid: int = 5) -> int:
    return int(math.ceil(v / grid - 1e-9)) * grid


class LayoutError(RuntimeError):
    pass


def vss_psd_over_edge(width: int, rules: Rules) -> int:
    """How far (nm) the pSD strip under each VSS rail reaches beyond each edge of a cell `width` nm wide: the
    kit's PSD_OVER_EDGE, or more where the cell is too narrow for its strip alone to meet pSD.k (one site: 0.11).
    Every cell carries the strip, tapless or not, as every kit cell does over its whole width: in a row it merges
    with both neighbours', so no neighbour's strip (a kit fill_1's, say) is left alone under pSD.k. The extra
    reach lies inside the neighbour's own strip (tests/test_row.py measures the kit's cells), so it adds no pSD
    in any row; the cell alone is clean."""
    height = 2 * nm(F.TAP_PSD_HALF)
    area = round(rules.pSD_k * 1000 * 1000)                   # pSD.k is an area: um^2 -> nm^2
    least_w = -(-area // height)                              # the strip's least length, rounded up
    return max(nm(F.PSD_OVER_EDGE), snap_up((least_w - width) / 2))


def pin_rects(reg: db.Region) -> List[db.Box]:
    """A pin's merged region as non-overlapping rectangles, cut as the LEF writer cuts its PORT
    (kuls.views.lef.rects_of): Magic makes no port from a label on a non-rectangular pin polygon."""
    out = []
    for poly in reg.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise LayoutError(f"pin shape {poly} is not Manhattan")
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def track(ref, pitch_um: float, what: str) -> int:
    """An integer track of a stick -> nm. A fractional track would be a raw coordinate in disguise: refused."""
    if isinstance(ref, bool) or not isinstance(ref, (int, float)) or (isinstance(ref, float) and not ref.is_integer()):
        raise LayoutError(f"{what}: {ref!r} is not an integer track (use an integer track or a symbolic position)")
    return int(ref) * nm(pitch_um)


@dataclass
class Column:
    """One diffusion (source/drain) contact column."""
    x: int
    net: str
    row: str
    ylo: int = 0           # Activ y-range shared by the adjacent fingers (contacts go here)
    yhi: int = 0
    terms: List[Tuple[str, str]] = field(default_factory=list)  # (device, "S"/"D")
    conts: List[int] = field(default_factory=list)              # contact centre y's
    m1lo: int = 0          # Metal1 strip y-range
    m1hi: int = 0


@dataclass
class Finger:
    dev: str
    gx: int
    l: int
    ylo: int
    yhi: int
    row: str


@dataclass
class Pad:
    dev: str
    x: int
    y: int
    net: str
    half_x: int = 0        # half the Metal1 pad's extent in x


@dataclass
class RowSpec:
    kind: str      # "n" / "p"
    anchor: int    # Activ edge the fingers are aligned to
    up: bool       # True: Activ grows up from anchor; False: grows down
    wmax: int      # maximum finger width
    rail: Optional[Tuple[str, int]]  # (net, rail y) the row's supply columns run to
    gap_up: bool = True              # the row's gap ("in" side, away from its rail) lies above it


class Gen:
    def __init__(self, stick: Stick, devices: Dict[str, Device], rules: Rules):
        self.s = stick
        self.devs = devices
        self.R = rules
        self.L = rules.layers
        r = rules.nm
        self.ca = r("Cnt_a")
        self.m1w = self.ca + 2 * r("M1_c1")            # Metal1 strip width over a contact column
        self.m1_min_len = snap_up(rules.M1_d / (self.m1w / 1000) * 1000)   # M1.d area with a strip width
        self.v1 = r("V1_a")
        self.m2w = max(r("Mn_a"), self.v1 + 2 * r("Mn_c"))
        self.m2_end = self.v1 // 2 + r("V1_c1")       # M2 / M1 beyond a via centre along a wire
        self.rows = self._rows()
        self.cols: List[Column] = []
        self.fingers: List[Finger] = []
        self.acts: List[Tuple[str, db.Box]] = []   # (row, box)
        self.pads: Dict[str, Pad] = {}
        self.shapes: Dict[Tuple[str, str], db.Region] = {}   # (layer name, net) -> region
        self.width = 0
        self.notes: List[str] = []
        self.wires: List[Tuple[str, str, List[Tuple[int, int]]]] = []   # (net, layer, points) as drawn

    # ------------------------------------------------------------------ frame rows from rules
    def _rows(self) -> Dict[str, RowSpec]:
        r = self.R.nm
        H, RH = nm(F.CELL_H), nm(F.ROW_H)
        nw_lo = nm(F.NW_LO)
        tap_psd = nm(F.TAP_PSD_HALF)
        psd_hi = RH - nm(F.TAP_ACT_HALF) - r("pSD_d1")          # band pSD stops short of the n-tap
        nb_lo = tap_psd + r("pSD_j")                             # NFET gate clear of the tap's pSD
        nb_hi = nw_lo - r("NW_d")                                 # N+Activ clear of the VDD NWell
        pb_lo = max(nw_lo + r("NW_c"), nw_lo + r("pSD_i"))       # P gate inside well and pSD
        pb_hi = psd_hi - r("pSD_c")
        return {
            "NB": RowSpec("n", nb_lo, True, nb_hi - nb_lo, ("VSS", 0), True),
            "PB": RowSpec("p", pb_lo, True, pb_hi - pb_lo, ("VDD", RH), False),
            "PT": RowSpec("p", H - pb_lo, False, pb_hi - pb_lo, ("VDD", RH), True),
            "NT": RowSpec("n", H - nb_lo, False, nb_hi - nb_lo, ("VSS", H), False),
            "VL": RowSpec("p", pb_lo, True, pb_hi - pb_lo, None, False),
        }

    # ------------------------------------------------------------------ helpers
    def add(self, layer: str, net: str, box: db.Box) -> None:
        self.shapes.setdefault((layer, net), db.Region()).insert(box)

    def region(self, layer: str, net: Optional[str] = None) -> db.Region:
        out = db.Region()
        for (ly, n), reg in self.shapes.items():
            if ly == layer and (net is None or n == net):
                out += reg
        return out

    def pitch(self, l: int) -> int:
        r = self.R.nm
        return self.ca + 2 * r("Cnt_f") + l

    def fingers_of(self, dev: Device, row: str) -> Tuple[int, int]:
        """(number of fingers, finger width nm): ng from the CDL, more if a finger is too wide for the row."""
        wmax = self.rows[row].wmax
        w = nm(dev.w)
        n = dev.ng
        while True:
            fw = w / n
            if fw <= wmax and abs(fw - snap(fw)) < 1e-6:
                return n, int(round(fw))
            n += 1
            if n > 16:
                raise LayoutError(f"{dev.name}: W={dev.w} does not split into fingers of <= {wmax} nm")

    # ------------------------------------------------------------------ placement
    def half(self, fw: int) -> int:
        """Column centre to gate edge: contact-to-gate rule, or (narrow 'dogbone' finger whose contact
        column is wider than the channel) the widened Activ's Gat.d clearance."""
        r = self.R.nm
        h = self.ca // 2 + r("Cnt_f")
        if fw < self.ca + 2 * r("Cnt_c"):
            h = max(h, self.ca // 2 + r("Cnt_c") + r("Gat_d"))
        return h

    def place(self) -> None:
        r = self.R.nm
        enc = self.ca // 2 + r("Cnt_c")     # Activ beyond a column centre
        padh = self.ca + 2 * r("Cnt_c")      # contact column height of a dogbone finger
        for ch in self.s.chains:
            spec = self.rows[ch.row]
            cols: List[dict] = []              # local columns: x, net, terms, spans
            fings: List[Tuple[str, int, int, int, int]] = []   # (dev, gx, l, ylo, yhi)
            isl: List[dict] = []               # one per finger: x0 (left col), x1 (right col), ylo, yhi, half
            x = 0
            cur = ch.start
            cols.append(dict(x=0, net=cur, terms=[], spans=[]))
            for dn in ch.devices:
                if dn not in self.devs:
                    raise LayoutError(f"stick device {dn!r} is not in the CDL")
                d = self.devs[dn]
                if (d.kind == "n") != (spec.kind == "n"):
                    raise LayoutError(f"{dn} is {d.kind}mos but row {ch.row} is {spec.kind}")
                nf, fw = self.fingers_of(d, ch.row)
                if cur not in (d.s, d.d):
                    # diffusion break: a new island, starting with the source
                    x += r("Act_b") + 2 * enc
                    cur = d.s
                    cols.append(dict(x=x, net=cur, terms=[], spans=[]))
                ylo, yhi = (spec.anchor, spec.anchor + fw) if spec.up else (spec.anchor - fw, spec.anchor)
                dog = fw < padh
                clo, chi = (ylo, yhi)
                if dog:
                    clo, chi = (spec.anchor, spec.anchor + padh) if spec.up else (spec.anchor - padh, spec.anchor)
                l = nm(d.l)
                h = self.half(fw)
                for _ in range(nf):
                    right = d.d if cur == d.s else d.s
                    cols[-1]["terms"].append((dn, "S" if cur == d.s else "D"))
                    cols[-1]["spans"].append((clo, chi))
                    fings.append((dn, x + h + l // 2, l, ylo, yhi))
                    isl.append(dict(x0=x, x1=x + 2 * h + l, ylo=ylo, yhi=yhi, half=h, dog=dog, clo=clo, chi=chi))
                    x += 2 * h + l
                    cur = right
                    cols.append(dict(x=x, net=cur, terms=[(dn, "S" if cur == d.s else "D")],
                                     spans=[(clo, chi)]))
            # absolute x
            if ch.align:
                mine, theirs = ch.align
                if theirs == "NBR_WELL+":
                    # leftmost PMOS in a well of its own: its Activ NW.c inside an NWell NW.b1 right of a kit
                    # neighbour's VDD well reaching KIT_NW_REACH into the cell
                    if spec.kind != "p":
                        raise LayoutError(f"chain {ch}: NBR_WELL+ places a PMOS row, not {ch.row}")
                    tx = nm(F.KIT_NW_REACH) + r("NW_b1") + r("NW_c") + enc
                elif theirs == "VDDL_WELL+":
                    # first VDD PMOS: its Activ NW.c inside a VDD well NW.b1 right of the VDDL well (whose edge
                    # is NW.c beyond the VDDL PMOS' Activ)
                    vl = [b for row, b in self.acts if row == "VL"]
                    if not vl:
                        raise LayoutError(f"chain {ch}: VDDL_WELL+ needs the VL chain placed first")
                    tx = max(b.right for b in vl) + r("NW_c") + r("NW_b1") + r("NW_c") + enc
                elif theirs.endswith("+"):   # right of that column's island, at the diffusion-break distance
                    tx = self.term_cols(theirs[:-1])[0].x + r("Act_b") + 2 * enc
                else:
                    tx = self.term_cols(theirs)[0].x
                idx = 0
                if mine.endswith("]"):          # "DEV.T[i]": the i-th column of that terminal, left to right
                    mine, i = mine[:-1].split("[")
                    idx = int(i)
                md, mt = mine.split(".")
                xs = sorted(c["x"] for c in cols if (md, mt) in c["terms"])
                if not -len(xs) <= idx < len(xs):
                    raise LayoutError(f"chain {ch}: no column {mine}[{idx}]")
                lx = xs[idx]
                x0 = tx - lx
            elif ch.x is not None:
                x0 = track(ch.x, F.M2_PITCH, f"chain {ch.row}/{ch.start} x")
            else:
                raise LayoutError(f"chain {ch} needs x or align")
            for c in cols:
                if not c["spans"]:
                    raise LayoutError(f"chain {ch}: column {c['net']} has no device")
                lo = max(s_[0] for s_ in c["spans"])
                hi = min(s_[1] for s_ in c["spans"])
                self.cols.append(Column(x0 + c["x"], c["net"], ch.row, lo, hi, list(c["terms"])))
            for dn, gx, l, ylo, yhi in fings:
                self.fingers.append(Finger(dn, x0 + gx, l, ylo, yhi, ch.row))
            # Activ: each finger from column to column (+ enclosure); a wider finger stops Gat.d short of a
            # narrower neighbour's gate on a shared column; a dogbone finger widens only at its columns
            for i, f in enumerate(isl):
                a, b = f["x0"] - enc, f["x1"] + enc
                prv = isl[i - 1] if i > 0 and isl[i - 1]["x1"] == f["x0"] else None
                nxt = isl[i + 1] if i + 1 < len(isl) and isl[i + 1]["x0"] == f["x1"] else None
                if prv and not (f["ylo"] >= prv["ylo"] and f["yhi"] <= prv["yhi"]):
                    a = f["x0"] - min(enc, prv["half"] - r("Gat_d"))
                if nxt and not (f["ylo"] >= nxt["ylo"] and f["yhi"] <= nxt["yhi"]):
                    b = f["x1"] + min(enc, nxt["half"] - r("Gat_d"))
                if f["dog"]:
                    self.acts.append((ch.row, db.Box(x0 + f["x0"], f["ylo"], x0 + f["x1"], f["yhi"])))
                    for cx in (f["x0"], f["x1"]):
                        self.acts.append((ch.row, db.Box(x0 + cx - enc, f["clo"], x0 + cx + enc, f["chi"])))
                else:
                    self.acts.append((ch.row, db.Box(x0 + a, f["ylo"], x0 + b, f["yhi"])))

    def term_cols(self, ref: str) -> List[Column]:
        """Columns of "DEV.D" / "DEV.S" (or "DEV.S[i]")."""
        idx = None
        if "[" in ref:
            ref, i = ref[:-1].split("[")
            idx = int(i)
        dn, t = ref.split(".")
        out = [c for c in self.cols if (dn, t) in c.terms]
        if not out:
            raise LayoutError(f"no column for terminal {ref!r}")
        out.sort(key=lambda c: c.x)
        return [out[idx]] if idx is not None else out

    # ------------------------------------------------------------------ devices
    def draw_devices(self) -> None:
        r = self.R.nm
        cc = self.ca
        for row, box in self.acts:
            self.add("Activ", "", box)
        for c in self.cols:
            h = c.yhi - c.ylo
            inner = h - 2 * r("Cnt_c")
            if inner < cc:
                raise LayoutError(f"column {c.net} at x={c.x} too short for a contact ({h} nm)")
            n = 1 + (inner - cc) // (cc + r("Cnt_b"))
            span = n * cc + (n - 1) * r("Cnt_b")
            y0 = snap(c.ylo + (h - span) / 2)
            c.conts = [y0 + cc // 2 + i * (cc + r("Cnt_b")) for i in range(n)]
            for yc in c.conts:
                self.add("Cont", c.net, db.Box(c.x - cc // 2, yc - cc // 2, c.x + cc // 2, yc + cc // 2))
            lo = c.conts[0] - cc // 2 - r("M1_c1")
            hi = c.conts[-1] + cc // 2 + r("M1_c1")
            spec = self.rows[c.row]
            if spec.rail and c.net == spec.rail[0]:
                ry = spec.rail[1]
                lo, hi = min(lo, ry), max(hi, ry)
            elif hi - lo < self.m1_min_len:     # a lone strip: long enough for the Metal1 area rule
                mid = (lo + hi) // 2
                lo, hi = snap(mid - self.m1_min_len / 2), snap(mid - self.m1_min_len / 2) + self.m1_min_len
            c.m1lo, c.m1hi = lo, hi
        # gate poly + pads
        gate_of = {g.device: g for g in self.s.gates}
        owners: Dict[str, List[str]] = {}
        for g in self.s.gates:
            if g.share:
                owners.setdefault(g.share, []).append(g.device)
        order = [g.device for g in self.s.gates if not g.above] + [g.device for g in self.s.gates if g.above] \
            + sorted({f.dev for f in self.fingers})
        seen = set()
        for dn in order:
            if dn in seen or dn not in {f.dev for f in self.fingers}:
                continue
            seen.add(dn)
            g = gate_of.get(dn, Gate(dn))
            if g.share:
                continue
            self._gate(dn, g, owners.get(dn, []))

    def _gate(self, dn: str, g: Gate, sharers: List[str]) -> None:
        r = self.R.nm
        d = self.devs[dn]
        fs = [f for f in self.fingers if f.dev == dn]
        spec = self.rows[fs[0].row]
        # pad position
        if g.over in ("L", "R"):
            cs = sorted({c.x for c in self.cols if any(t[0] == dn for t in c.terms) and c.row == fs[0].row})
            px = cs[0] if g.over == "L" else cs[-1]
        elif g.over == "G":
            px = min(f.gx for f in fs)
        elif g.over.startswith("C"):   # C<i>: over the device's i-th column
            cs = sorted({c.x for c in self.cols if any(t[0] == dn for t in c.terms) and c.row == fs[0].row})
            px = cs[int(g.over[1:])]
        else:
            raise LayoutError(f"gate {dn}: bad 'over' {g.over!r}")
        inward = spec.gap_up if g.side == "in" else not spec.gap_up   # pad above the Activ?
        # the contact bar spans the fingers of the devices sharing it in the same row: clear all their Activ
        rowf = fs + [f for s_ in sharers for f in self.fingers if f.dev == s_ and f.row == fs[0].row]
        edge = max(f.yhi for f in rowf) if inward else min(f.ylo for f in rowf)
        dmin = r("Cnt_e") + self.ca // 2
        pp = self.ca // 2 + r("Cnt_d")    # poly half-size around the contact
        allf = fs + [f for s in sharers for f in self.fingers if f.dev == s]
        bx0 = min([px - pp] + [f.gx - f.l // 2 for f in allf])     # x extent of the contact's poly bar
        bx1 = max([px + pp] + [f.gx + f.l // 2 for f in allf])
        if g.y is not None:
            if isinstance(g.y, str):
                if not g.y.startswith("with:") or g.y[5:] not in self.pads:
                    raise LayoutError(f"gate {dn}: y {g.y!r} is not 'with:DEV' of a device whose contact is placed")
                py = self.pads[g.y[5:]].y
            else:
                py = track(g.y, F.M1_PITCH, f"gate {dn} y")
            if (py - edge < dmin) if inward else (edge - py < dmin):
                raise LayoutError(f"gate {dn}: contact at y={py} closer than Cnt.e to its Activ")
            if self._poly_clear(d.g, bx0, bx1, py, pp, inward) != py:
                raise LayoutError(f"gate {dn}: contact bar at y={py} closer than Gat.b to another net's poly")
        else:
            py = edge + dmin if inward else edge - dmin
            # Metal1 pad clear of the strip of the (other-net) column it sits over
            sgn = 1 if inward else -1
            for c in self.cols:
                if c.row == fs[0].row and c.x == px and c.net != d.g:
                    lim = (c.m1hi if inward else c.m1lo) + sgn * (r("M1_b") + self.m1w // 2)
                    py = max(py, lim) if inward else min(py, lim)
            # poly bar a poly space beyond another device's contact bar (stacked contacts)
            if g.above:
                o = self.pads[g.above]
                lim = o.y + sgn * (2 * (self.ca // 2 + r("Cnt_d")) + r("Gat_b"))
                py = max(py, lim) if inward else min(py, lim)
            # poly bar a poly space beyond other nets' poly (finger end caps, contact bars placed so far)
            py = self._poly_clear(d.g, bx0, bx1, py, pp, inward)
            py = snap_up(py) if inward else snap(py)
        for f in allf:
            lo = min(f.ylo - r("Gat_c"), py - pp)
            hi = max(f.yhi + r("Gat_c"), py + pp)
            self.add("GatPoly", d.g, db.Box(f.gx - f.l // 2, lo, f.gx + f.l // 2, hi))
        self.add("GatPoly", d.g, db.Box(bx0, py - pp, bx1, py + pp))
        cc = self.ca
        self.add("Cont", d.g, db.Box(px - cc // 2, py - cc // 2, px + cc // 2, py + cc // 2))
        self.pads[dn] = Pad(dn, px, py, d.g)
        for s in sharers:
            self.pads[s] = self.pads[dn]
        # Metal1 pad: contact + endcap, long (in x, or in y for pad "v") enough for the Metal1 area rule
        w = self.m1w
        ln = max(self.m1_min_len, w)
        if g.pad == "v":
            box = db.Box(px - w // 2, py - ln // 2, px + w // 2, py - ln // 2 + ln)
        elif g.pad == "h":
            box = db.Box(px - ln // 2, py - w // 2, px - ln // 2 + ln, py + w // 2)
        else:
            raise LayoutError(f"gate {dn}: pad {g.pad!r} is not 'h' or 'v'")
        self.add("Metal1", d.g, box)
        for s in [dn] + sharers:
            self.pads[s].half_x = box.width() // 2
        # fingers of devices without a gate contact of their own get endcaps only (handled above)

    def _poly_clear(self, net: str, x0: int, x1: int, py: int, pp: int, up: bool) -> int:
        """Move a contact's poly bar (x0..x1, py +- pp) away from its Activ (up: to higher y) until it keeps
        Gat.b from every other net's poly near it in x: the fingers' poly (Activ + Gat.c end caps) and the poly
        drawn so far (earlier contacts' bars)."""
        r = self.R.nm
        gb = r("Gat_b")
        obs = [(f.gx - f.l // 2, f.ylo - r("Gat_c"), f.gx + f.l // 2, f.yhi + r("Gat_c"))
               for f in self.fingers if self.devs[f.dev].g != net]
        for (ly, n), reg in self.shapes.items():
            if ly == "GatPoly" and n != net:
                obs += [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in reg.each())]
        obs = [o for o in obs if o[0] < x1 + gb and o[2] > x0 - gb]
        for _ in range(len(obs) + 1):
            hit = [o for o in obs if o[1] < py + pp + gb and o[3] > py - pp - gb]
            if not hit:
                return py
            py = max(o[3] for o in hit) + gb + pp if up else min(o[1] for o in hit) - gb - pp
        raise LayoutError(f"gate of net {net}: no poly-clear contact position near x={x0}..{x1}")

    def draw_plain_fingers(self) -> None:
        r = self.R.nm
        have = set(self.pads)
        for f in self.fingers:
            if f.dev not in have:
                raise LayoutError(f"device {f.dev} has no gate contact (stick gates)")

    # ------------------------------------------------------------------ routing
    def xref(self, ref) -> int:
        if not isinstance(ref, str):
            return track(ref, F.M2_PITCH, "route x")
        if ref.startswith("@"):
            ref = ref[1:]
        if ref.endswith(".G"):
            return self.pads[ref[:-2]].x
        return self.term_cols(ref)[0].x

    def yref(self, ref, rt: Optional[Route] = None, x: Optional[int] = None) -> int:
        if not isinstance(ref, str):
            return track(ref, F.M1_PITCH, "route y")
        if ref.startswith(("above:", "below:")):
            if rt is None or x is None:
                raise LayoutError(f"y {ref!r} is a route position (needs the route and the point's x)")
            return self._side_y(ref, rt, x)
        if ref.startswith("@"):
            ref = ref[1:]
        if ref.endswith(".G"):
            return self.pads[ref[:-2]].y
        c = self.term_cols(ref)[0]
        return c.conts[len(c.conts) // 2] if c.conts else (c.ylo + c.yhi) // 2

    def reach(self, ref: str, y: int, margin: int) -> None:
        """Stretch a terminal's Metal1 so it covers y +- margin."""
        if ref.endswith(".G"):
            p = self.pads[ref[:-2]]
            if y == p.y:
                return          # the pad itself encloses a via / wire at its centre
            # as wide as the pad: a narrower stub leaves a notch (M1.b) between the pad and the wire it meets
            self.add("Metal1", p.net, db.Box(p.x - p.half_x, min(y - margin, p.y), p.x + p.half_x,
                                               max(y + margin, p.y)))
            return
        for c in self.term_cols(ref)[:1]:
            c.m1lo = min(c.m1lo, y - margin)
            c.m1hi = max(c.m1hi, y + margin)

    def _side_y(self, ref: str, rt: Route, x: int) -> int:
        """"above:NET" / "below:NET": the nearest y above / below NET at which this route's point keeps its
        spacing from NET (a frame rail, or NET's wire already drawn on the route's layer near x)."""
        r = self.R.nm
        side, net = ref.split(":", 1)
        up = side == "above"
        if net in ("VSS", "VDD"):
            rw = nm(F.RAIL_W) // 2
            c = nm(F.ROW_H) if net == "VDD" else (0 if up else nm(F.CELL_H))
            edge = c + rw if up else c - rw
            if rt.layer == "M2":     # the point's Via1 with its Metal1 end cap along the column
                half, sp = self.v1 // 2 + r("V1_c1"), r("M1_b")
            else:                    # a Metal1 wire, possibly running along the (wide) rail
                half, sp = self.m1w // 2, max(r("M1_b"), r("M1_e"))
        else:
            if rt.layer == "M2":
                lay, half, wx, sp = "Metal2", self.m2_end, self.m2w // 2, r("Mn_b")
            else:
                lay, half, wx, sp = "Metal1", self.m1w // 2, self.m1w // 2, r("M1_b")
            reg = self.region(lay, net)
            if lay == "Metal1":
                for c in self.cols:
                    if c.net == net:
                        reg.insert(db.Box(c.x - self.m1w // 2, c.m1lo, c.x + self.m1w // 2, c.m1hi))
            near = reg & db.Region(db.Box(x - wx - sp + 1, -nm(F.CELL_H), x + wx + sp - 1, 2 * nm(F.CELL_H)))
            if near.is_empty():
                raise LayoutError(f"route {rt.net}: y {ref!r}: no {lay} of net {net} near x={x}")
            edge = near.bbox().top if up else near.bbox().bottom
        y = edge + sp + half if up else edge - sp - half
        return snap_up(y) if up else snap(y)

    def _via_end(self, ref: str, rt: Route, nx: int) -> int:
        """"via:K" as a Metal1 wire's end: the point x at which the wire (end cap m1w/2 beyond the point)
        holds a Via1 on Metal2 track K with its V1.c1 end cap along the wire; nx = the wire's other point.
        "via:-N" / "via:+N": track K = N tracks left / right of the Metal2 track nearest nx."""
        if rt.layer != "M1":
            raise LayoutError(f"route {rt.net}: x {ref!r} ends a Metal1 wire only")
        spec = ref[4:]
        try:
            k = int(spec)
        except ValueError:
            raise LayoutError(f"route {rt.net}: x {ref!r} is not 'via:K' / 'via:+N' / 'via:-N'") from None
        if spec[:1] in "+-":    # relative: N tracks right/left of the Metal2 track nearest the other point
            k += int(round(nx / nm(F.M2_PITCH)))
        tx = track(k, F.M2_PITCH, f"route {rt.net} x")
        reach = self.v1 // 2 + self.R.nm("V1_c1") - self.m1w // 2
        if nx == tx:
            raise LayoutError(f"route {rt.net}: x {ref!r} on the wire's own x")
        return tx - reach if nx > tx else tx + reach

    def route(self, rt: Route) -> None:
        stars = [p for p in rt.points if isinstance(p[0], str) and p[0].endswith("*")]
        if stars:
            return self._star_route(rt)
        if rt.layer not in ("M1", "M2"):
            raise LayoutError(f"route {rt.net}: layer {rt.layer}")
        isvia = [isinstance(xr, str) and xr.startswith("via:") for xr, _ in rt.points]
        xs = [None if v else self.xref(xr) for v, (xr, _) in zip(isvia, rt.points)]
        for i, (xr, _) in enumerate(rt.points):
            if isvia[i]:
                nb = [xs[j] for j in (i - 1, i + 1) if 0 <= j < len(xs) and xs[j] is not None]
                if not nb:
                    raise LayoutError(f"route {rt.net}: x {xr!r} needs a neighbouring point with a known x")
                xs[i] = self._via_end(xr, rt, nb[0])
        pts = []
        for i, (xr, yr) in enumerate(rt.points):
            if yr == "=":      # the previous point's height: a horizontal run whose height is symbolic
                if not pts:
                    raise LayoutError(f"route {rt.net}: y '=' on its first point")
                y = pts[-1][1]
            else:
                y = self.yref(yr, rt, xs[i])
            term = xr if isinstance(xr, str) and not xr.startswith("@") and not isvia[i] else None
            pts.append((xs[i], y, term))
        self._seg(rt, pts)

    def _star_route(self, rt: Route) -> None:
        """"DEV.T*" stands for every column of that terminal.
        - two star points: link the columns of both terminals that share an x (vertical Metal1 / Metal2);
        - one star point (x) at a y: a bar through all its columns at that y (Metal1), or (Metal2) a wire
          with a via on each column; other points of the route continue from the nearest column."""
        pts = list(rt.points)
        if len(pts) == 2 and all(isinstance(p[0], str) and p[0].endswith("*") for p in pts):
            a = self.term_cols(pts[0][0][:-1])
            b = self.term_cols(pts[1][0][:-1])
            bx = {c.x: c for c in b}
            n = 0
            for c in a:
                if c.x in bx:
                    d = bx[c.x]
                    ya = c.conts[len(c.conts) // 2]
                    yb = d.conts[len(d.conts) // 2]
                    self._seg(rt, [(c.x, ya, c), (c.x, yb, d)])
                    n += 1
            if n == 0:
                raise LayoutError(f"route {rt.net}: no columns of {pts[0][0]} and {pts[1][0]} share an x")
            return
        out = []
        for xr, yr in pts:
            if isinstance(xr, str) and xr.endswith("*"):
                cs = self.term_cols(xr[:-1])
                if yr == "clear":   # a Metal1 bar just above the other nets' strips between its columns
                    x0, x1 = cs[0].x, cs[-1].x
                    tops = [c.m1hi for c in self.cols if c.row == cs[0].row and x0 <= c.x <= x1
                            and c.net != rt.net]
                    y = snap_up(max(tops) + self.R.nm("M1_b") + self.m1w // 2) if tops else cs[0].conts[-1]
                    for c in cs:
                        out.append((c.x, y, c))
                    continue
                y = self.yref(yr, rt, cs[0].x) if not (isinstance(yr, str) and yr.endswith("*")) else None
                for c in cs:
                    yy = y if y is not None else c.conts[len(c.conts) // 2]
                    out.append((c.x, yy, c))
            else:
                x = self.xref(xr)
                y = self.yref(yr, rt, x)
                t = xr if isinstance(xr, str) and not xr.startswith("@") else None
                out.append((x, y, t))
        self._seg(rt, out)

    def _seg(self, rt: Route, pts) -> None:
        """Draw a rectilinear wire through pts [(x, y, terminal-or-column-or-None)]."""
        self.wires.append((rt.net, rt.layer, [(x, y) for x, y, _ in pts]))
        if rt.layer == "M1":
            w, e, lay, sp = self.m1w, self.m1w // 2, "Metal1", self.R.nm("M1_b")
        else:
            w, e, lay, sp = self.m2w, self.m2_end, "Metal2", self.R.nm("Mn_b")
        seg_len = [abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:])]
        # a jog (a segment between two bends, shorter than wire + space) gets square corners where no via sits:
        # a via end cap at its bends would poke out beside the jog's other arm and leave a notch under the space
        ext = [e] * len(pts)
        for k in range(1, len(pts) - 2):
            if seg_len[k] < w + sp:
                for i in (k, k + 1):
                    if pts[i][2] is None:
                        ext[i] = w // 2
        for i, ((x0, y0, _), (x1, y1, _)) in enumerate(zip(pts, pts[1:])):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"route {rt.net}: diagonal segment ({x0},{y0})-({x1},{y1})")
            e0, e1 = ext[i], ext[i + 1]
            if x0 == x1:
                (ylo, elo), (yhi, ehi) = sorted(((y0, e0), (y1, e1)))
                box = db.Box(x0 - w // 2, ylo - elo, x0 + w // 2, yhi + ehi)
            else:
                (xlo, elo), (xhi, ehi) = sorted(((x0, e0), (x1, e1)))
                box = db.Box(xlo - elo, y0 - w // 2, xhi + ehi, y0 + w // 2)
            self.add(lay, rt.net, box)
        for x, y, t in pts:
            if t is None:
                continue
            if rt.layer == "M2":
                v = self.v1 // 2
                self.add("Via1", rt.net, db.Box(x - v, y - v, x + v, y + v))
                m = v + self.R.nm("V1_c1")
            else:
                m = self.m1w // 2
            if isinstance(t, Column):
                t.m1lo, t.m1hi = min(t.m1lo, y - m), max(t.m1hi, y + m)
            else:
                self.reach(t, y, m)

    def draw_strips(self) -> None:
        w = self.m1w
        for c in self.cols:
            self.add("Metal1", c.net, db.Box(c.x - w // 2, c.m1lo, c.x + w // 2, c.m1hi))

    # ------------------------------------------------------------------ frame: wells, implants, taps, rails
    def frame(self) -> None:
        r = self.R.nm
        H, RH = nm(F.CELL_H), nm(F.ROW_H)
        pitch = nm(F.SITE_W)
        if self.acts:
            right = max(b.right for _, b in self.acts)
            fits = (right + r("Act_b") // 2 + pitch - 1) // pitch     # the fewest sites the devices fit in
        elif self.s.width_sites:
            fits = 1                                                  # a row cell: no devices
        else:
            raise LayoutError(f"{self.s.cell}: no devices and no width_sites: the stick must give the width")
        if self.s.vdd_well not in ("devices", "through"):
            raise LayoutError(f"{self.s.cell}: vdd_well {self.s.vdd_well!r} is not 'devices' or 'through'")
        if set(self.s.ties) - {"VSS", "VDD"}:
            raise LayoutError(f"{self.s.cell}: ties {self.s.ties!r}: only 'VSS' and 'VDD' strips exist")
        if self.s.width_sites:
            if self.s.width_sites < fits:
                raise LayoutError(f"width {self.s.width_sites} sites: the devices need {fits}")
            W = self.s.width_sites * pitch
        else:
            W = (fits + self.s.extra_sites) * pitch
        self.width = W
        nw_lo, nw_hi = nm(F.NW_LO), nm(F.NW_HI)
        # VDD well: from the leftmost VDD PMOS, to beyond the right edge like a kit cell
        pacts = [b for row, b in self.acts if row in ("PB", "PT")]
        if pacts or self.s.vdd_well == "through":
            if self.s.vdd_well == "through":    # a row cell: the band runs on through it, like a kit cell's
                wl, pl = -nm(F.NW_OVER_EDGE), -nm(F.PSD_OVER_EDGE)
            else:
                wl = pl = min(b.left for b in pacts) - r("NW_c")
            self.add("NWell", "VDD", db.Box(wl, nw_lo, W + nm(F.NW_OVER_EDGE), nw_hi))
            psd_hi = RH - nm(F.TAP_ACT_HALF) - r("pSD_d1")
            self.add("pSD", "", db.Box(pl, nw_lo, W + nm(F.PSD_OVER_EDGE), psd_hi))
            self.add("pSD", "", db.Box(pl, H - psd_hi, W + nm(F.PSD_OVER_EDGE), nw_hi))
            # n-tap under the VDD rail inside the VDD well
            if "VDD" in self.s.ties:
                t = nm(F.TAP_ACT_HALF)
                tap = db.Box(max(0, wl + r("NW_e")), RH - t, W, RH + t)
                self.add("Activ", "VDD", tap)
                self._tap_conts(tap, "VDD")
            self.vdd_well_left = wl
        # VDDL well with its own tap: above the VL Activ if it fits under the VDD rail, else above the rail
        vacts = [b for row, b in self.acts if row == "VL"]
        if vacts:
            x0 = min(b.left for b in vacts)
            x1 = max(b.right for b in vacts)
            top = max(b.top for b in vacts)
            bot = min(b.bottom for b in vacts)
            self.add("pSD", "", db.Box(x0 - r("pSD_c"), bot - r("pSD_i"), x1 + r("pSD_c"), top + r("pSD_i")))
            th = self.ca + 2 * r("Cnt_c")
            rail_lo = RH - nm(F.RAIL_W) // 2
            rail_hi = RH + nm(F.RAIL_W) // 2
            ty0 = top + r("pSD_i") + r("pSD_d1")
            if ty0 + th - r("Cnt_c") + r("M1_c1") + r("M1_b") > rail_lo:
                # tap Metal1 clear of the wide rail (M1.e: a line wider than M1_e_w with a long run)
                ty0 = rail_hi + max(r("M1_b"), r("M1_e")) + r("M1_c1") - r("Cnt_c")
                self.notes.append("VDDL tap placed above the VDD rail (MI1P too tall to fit it below)")
            tap = db.Box(x0, ty0, x1, ty0 + th)
            self.add("Activ", "VDDL", tap)
            n = 1 + (tap.width() - 2 * r("Cnt_c") - self.ca) // (self.ca + r("Cnt_b"))
            span = n * self.ca + (n - 1) * r("Cnt_b")
            cx0 = snap(tap.left + (tap.width() - span) / 2) + self.ca // 2
            yc = tap.center().y
            for i in range(n):
                cx = cx0 + i * (self.ca + r("Cnt_b"))
                self.add("Cont", "VDDL", db.Box(cx - self.ca // 2, yc - self.ca // 2, cx + self.ca // 2, yc + self.ca // 2))
            m1 = db.Box(min(tap.left, cx0 - self.ca // 2 - r("M1_c1")), yc - self.ca // 2 - r("M1_c1"),
                        max(tap.right, cx0 + (n - 1) * (self.ca + r("Cnt_b")) + self.ca // 2 + r("M1_c1")),
                        yc + self.ca // 2 + r("M1_c1"))
            self.add("Metal1", "VDDL", m1)
            well = db.Box(x0 - r("NW_c"), nm(F.NW_LO), x1 + r("NW_c"), tap.top + r("NW_e"))
            self.add("NWell", "VDDL", well)
            self.vddl_tap_m1 = m1
            self.vddl_well = well
            # VDD well spacing check (a kit neighbour's well reaches KIT_NW_REACH into the cell)
            if well.left - nm(F.KIT_NW_REACH) < r("NW_b1"):
                raise LayoutError(f"VDDL well at x={well.left} nm closer than NW.b1 to a neighbour's well")
            if pacts and self.vdd_well_left - well.right < r("NW_b1"):
                raise LayoutError("VDDL well closer than NW.b1 to the VDD well")
        # the pSD strips under the VSS rails (every cell: vss_psd_over_edge) and the p-taps in them
        t, ps = nm(F.TAP_ACT_HALF), nm(F.TAP_PSD_HALF)
        po = vss_psd_over_edge(W, self.R)
        for y in (0, H):
            self.add("pSD", "", db.Box(-po, y - ps, W + po, y + ps))
            if "VSS" not in self.s.ties:    # a tapless row cell: the implant strip, no tie
                continue
            tap = db.Box(0, y - t, W, y + t)
            self.add("Activ", "VSS", tap)
            self._tap_conts(tap, "VSS")
        # rails
        rw = nm(F.RAIL_W) // 2
        for y, net in ((0, "VSS"), (RH, "VDD"), (H, "VSS")):
            self.add("Metal1", net, db.Box(0, y - rw, W, y + rw))
        # VDDL stripes
        vw = nm(F.VDDL_W) // 2
        for y in F.VDDL_Y:
            self.add("Metal3", "VDDL", db.Box(0, nm(y) - vw, W, nm(y) + vw))

    def _tap_conts(self, tap: db.Box, net: str) -> None:
        r = self.R.nm
        p = nm(F.TAP_CONT_PITCH)
        h = self.ca // 2
        yc = tap.center().y
        k = 0
        while True:
            cx = p // 2 + k * p
            k += 1
            if cx + h + r("Cnt_c") > tap.right:
                break
            if cx - h - r("Cnt_c") < tap.left:
                continue
            self.add("Cont", net, db.Box(cx - h, yc - h, cx + h, yc + h))

    def vddl(self) -> None:
        """Tie every VDDL terminal column to both Metal3 stripes (a Metal2 riser with Via2 at each stripe and
        Via1 on the column) and to the VDDL tap (Metal1 if the tap is next to it, else Via1 on the riser)."""
        r = self.R.nm
        y0, y1 = (nm(v) for v in F.VDDL_Y)
        e = r("Vn_a") // 2 + r("V2_c1") if "V2_c1" in self.R else r("Vn_a") // 2 + r("Vn_c1")
        w = self.m2w
        v2 = r("Vn_a") // 2
        v = self.v1 // 2
        if not self.s.vddl:
            return
        tap = self.vddl_tap_m1
        for ref in self.s.vddl:
            for c in self.term_cols(ref):
                self.add("Metal2", "VDDL", db.Box(c.x - w // 2, min(y0, tap.bottom) - e, c.x + w // 2,
                                                   max(y1, tap.top) + e))
                for y in (y0, y1):
                    self.add("Via2", "VDDL", db.Box(c.x - v2, y - v2, c.x + v2, y + v2))
                yv = c.conts[len(c.conts) // 2]
                self.add("Via1", "VDDL", db.Box(c.x - v, yv - v, c.x + v, yv + v))
                if tap.left + v + r("V1_c") <= c.x <= tap.right - v - r("V1_c"):
                    yt = tap.center().y
                    self.add("Via1", "VDDL", db.Box(c.x - v, yt - v, c.x + v, yt + v))
                else:
                    raise LayoutError(f"VDDL column at x={c.x} is not over the VDDL tap")

    def pins(self) -> None:
        for net, _ref in self.s.pins:
            self._widen_for_access(net)

    def _widen_for_access(self, net: str) -> None:
        """If a vertical Metal1 strip of a pin net has no Metal2 track through it, widen it onto the tracks on
        either side (so the router reaches the pin from two tracks), each along the part of the run that keeps
        M1.b from every other net's Metal1 (a pin column between neighbours gets its widening in the row gap
        only) and M1.b/2 inside the cell's edges (a neighbour's Metal1 may sit at its own edge)."""
        r = self.R.nm
        reg = self.region("Metal1", net).merged()
        half = self.v1 // 2 + r("V1_c")
        tp = nm(F.M2_PITCH)
        others = db.Region()
        for (ly, n), rg in self.shapes.items():
            if ly == "Metal1" and n != net:
                others += rg
        xs = sorted({c.x for c in self.cols if c.net == net})
        for x in xs:
            k = x // tp
            if x - self.m1w // 2 <= k * tp - half and k * tp + half <= x + self.m1w // 2 or \
                    x - self.m1w // 2 <= (k + 1) * tp - half and (k + 1) * tp + half <= x + self.m1w // 2:
                continue
            # the whole vertical run of the pin at this x (strips and the Metal1 between them)
            ylo = min(c.m1lo for c in self.cols if c.net == net and c.x == x)
            yhi = max(c.m1hi for c in self.cols if c.net == net and c.x == x)
            bb = (reg & db.Region(db.Box(x - self.m1w // 2, ylo, x + self.m1w // 2, yhi))).bbox()
            done = 0
            for tx in (k * tp, (k + 1) * tp):
                lo, hi = min(tx - half, x - self.m1w // 2), max(tx + half, x + self.m1w // 2)
                if lo < r("M1_b") // 2 or hi > self.width - r("M1_b") // 2:
                    continue
                # the heights at which the whole widening [lo, hi] keeps M1.b from other nets, each interval
                # tall enough for a Via1 with its end caps
                near = others.sized(r("M1_b")) & db.Region(db.Box(lo, bb.bottom, hi, bb.top))
                blocked = sorted((q.bbox().bottom, q.bbox().top) for q in near.merged().each())
                y = bb.bottom
                for b0, b1 in blocked + [(bb.top, bb.top)]:
                    if b0 - y >= self.v1 + 2 * r("V1_c1"):
                        self.add("Metal1", net, db.Box(lo, y, hi, b0))
                        self.notes.append(f"pin {net}: Metal1 at x={x / 1000:.3f} widened to {lo / 1000:.3f}.."
                                          f"{hi / 1000:.3f}, y {y / 1000:.3f}..{b0 / 1000:.3f}, to hold Metal2 "
                                          f"track x={tx / 1000:.3f}")
                        done += 1
                    y = max(y, b1)
            if not done:
                raise LayoutError(f"pin {net}: no room to widen its Metal1 at x={x} onto a Metal2 track")

    # ------------------------------------------------------------------ build
    def build(self) -> "Gen":
        self.place()
        self.draw_devices()
        self.draw_plain_fingers()
        self.frame()
        for rt in self.s.routes:
            self.route(rt)
        self.vddl()
        self.draw_strips()
        self.pins()
        self.check_shorts()
        return self

    def check_shorts(self) -> None:
        """Different nets must not touch on a conducting layer (a stick whose wires cross would short them);
        the kit deck's LVS would find it too, this names the nets at once."""
        for layer in ("GatPoly", "Metal1", "Metal2", "Metal3"):
            nets = sorted({n for (ly, n) in self.shapes if ly == layer and n})
            regs = {n: self.region(layer, n).merged() for n in nets}
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    if regs[a].interacting(regs[b]).count():
                        hit = (regs[a] & regs[b]).bbox() if not (regs[a] & regs[b]).is_empty() else \
                            regs[a].interacting(regs[b]).bbox()
                        raise LayoutError(f"{layer}: nets {a} and {b} touch near {hit} (stick routes cross)")

    def to_layout(self, name: str) -> db.Layout:
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(name)
        self.fill_cell(ly, top)
        return ly

    def fill_cell(self, ly: db.Layout, top: db.Cell) -> None:
        L = self.L
        per_layer: Dict[str, db.Region] = {}
        for (layer, net), reg in self.shapes.items():
            per_layer.setdefault(layer, db.Region())
            per_layer[layer] += reg
        for layer, reg in per_layer.items():
            li = ly.layer(*L[layer])
            top.shapes(li).insert(reg.merged())
        H, W = nm(F.CELL_H), self.width
        rw = nm(F.RAIL_W) // 2
        m1p, m1t = ly.layer(*L["Metal1.pin"]), ly.layer(*L["Metal1.text"])
        for y, net in ((0, "VSS"), (nm(F.ROW_H), "VDD"), (H, "VSS")):
            top.shapes(m1p).insert(db.Box(0, y - rw, W, y + rw))
            top.shapes(m1t).insert(db.Text(net, db.Trans(db.Vector(W // 2, y))))
        for net, ref in self.s.pins:
            for b in pin_rects(self.region("Metal1", net)):
                top.shapes(m1p).insert(b)
            # label on the named terminal
            if ref.endswith(".G"):
                p = self.pads[ref[:-2]]
                lx, ly_ = p.x, p.y
            else:
                c = self.term_cols(ref)[0]
                lx, ly_ = c.x, c.conts[len(c.conts) // 2]
            top.shapes(m1t).insert(db.Text(net, db.Trans(db.Vector(lx, ly_))))
        m3p, m3t = ly.layer(*L["Metal3.pin"]), ly.layer(*L["Metal3.text"])
        vw = nm(F.VDDL_W) // 2
        for y in F.VDDL_Y:
            top.shapes(m3p).insert(db.Box(0, nm(y) - vw, W, nm(y) + vw))
            top.shapes(m3t).insert(db.Text("VDDL", db.Trans(db.Vector(W // 2, nm(y)))))
        top.shapes(ly.layer(*L["prBoundary.bnd"])).insert(db.Box(0, 0, W, H))


def load_stick(cell: str) -> Stick:
    path = REPO / "cells" / cell / "sticks.py"
    spec = importlib.util.spec_from_file_location(f"kuls_cells_{cell}_sticks", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.STICK


def default_cdl(cell: str) -> Path:
    p = REPO / "cells" / cell / f"{cell}.cdl"
    if p.exists():
        return p
    prov = REPO / "build" / "layout" / "provisional.cdl"
    if prov.exists():
        return prov
    raise FileNotFoundError(f"no CDL for {cell}: neither {p} nor {prov}")


def generate(cell: str, cdl: Path | None = None, rules: Rules | None = None) -> Gen:
    rules = rules or load_rules()
    cdl = Path(cdl) if cdl else default_cdl(cell)
    sub = read_cdl(cdl, cell)
    g = Gen(load_stick(cell), sub.devices, rules).build()
    g.cdl_path = cdl
    return g


def write_gds(g: Gen, path: Path, name: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    ly = g.to_layout(name)
    ly.write(str(path))
    return path


def summary(g: Gen, cell: str, path: Path) -> Path:
    """What other views need to know about the generated cell, in um: size, pin shapes, VDDL stripes, wells,
    device placement (finger gate x, Activ y-range), internal Metal2 (LEF OBS) and the generator's notes."""
    import json

    def box(b):
        return [round(b.left / 1000, 3), round(b.bottom / 1000, 3), round(b.right / 1000, 3), round(b.top / 1000, 3)]

    pins = {}
    for net, _ref in g.s.pins:
        pins[net] = {"layer": "Metal1", "boxes": [box(b) for b in pin_rects(g.region("Metal1", net))]}
    dev = {}
    for f in g.fingers:
        dev.setdefault(f.dev, {"row": f.row, "fingers": []})["fingers"].append(
            {"gate_x": round(f.gx / 1000, 3), "l": round(f.l / 1000, 3), "y": [round(f.ylo / 1000, 3), round(f.yhi / 1000, 3)]})
    data = {
        "cell": cell, "cdl": str(getattr(g, "cdl_path", "")), "width": g.width / 1000, "height": F.CELL_H,
        "sites": g.width // nm(F.SITE_W), "pins": pins,
        "vddl_stripes": {"layer": "Metal3", "y": list(F.VDDL_Y), "width": F.VDDL_W},
        "vddl_well": box(g.vddl_well) if hasattr(g, "vddl_well") else None,
        "metal2_rects": [box(p.bbox()) for p in g.region("Metal2").each()],   # as drawn (rectangles)
        "devices": dev, "notes": g.notes,
    }
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--cdl", default=None)
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    g = generate(a.cell, a.cdl)
    out = Path(a.out) if a.out else REPO / "build" / a.cell / f"{a.cell}.gds"
    write_gds(g, out, a.cell)
    summary(g, a.cell, out.with_name(f"{a.cell}_layout.json"))
    print(f"{out}: width {g.width / 1000:.2f} um ({g.width // nm(F.SITE_W)} sites), CDL {g.cdl_path}")
    for n in g.notes:
        print("  note:", n)
    return 0


if __name__ == "__main__":
    sys.exit(main())
