"""LEF view of a cell, written from its GDS (klayout.db).

What the LEF holds, all read from the GDS:
- MACRO <cell> CLASS CORE (the tap: CORE WELLTAP, a fill: CORE SPACER, by the cell's family in
  docs/catalogue.yaml; the kit's fills are CORE SPACER, and it has no tap cell: WELLTAP is the LEF class of one),
  ORIGIN 0 0, FOREIGN, SIZE from the PR boundary (189/4), SYMMETRY X Y, SITE kuls_dh.
  The SITE itself (0.48 BY 7.56, CLASS CORE, SYMMETRY X Y) is declared once, at the head of the same file, so
  that OpenROAD reads it together with the macro (ORFS: ADDITIONAL_LEFS + ADDITIONAL_SITES = kuls_dh).
- PINs from the pin-purpose shapes (<layer>/2) that carry a label (<layer>/25 or <layer>/2 text); every pin shape
  must be a rectangle as drawn (Magic makes no port of an L-shaped pin polygon). A pin lives
  on exactly one layer (the frame: A, X, VDD, VSS on Metal1; VDDL on Metal3); a label of the same name on
  another layer is an error. The PORT is the drawn metal (<layer>/0) of that net on that layer: every drawn
  polygon that touches a labelled pin shape (connectivity on the layer), cut into rectangles.
- ANTENNAGATEAREA (input pins) / ANTENNADIFFAREA (output pins) from the layout's connectivity
  (Metal1..Metal3, vias, Cont, GatPoly, source/drain Activ): gate area = GatPoly & Activ on the pin's net,
  diff area = (Activ - GatPoly) on the pin's net.
- OBS: every other drawn shape on Metal1, Via1, Metal2, Via2, Metal3 (and up to Metal5) so the router keeps
  off internal wiring; internal vias of a signal net are in OBS, never in its PORT.
Output is deterministic: rectangles sorted, numbers in microns on the 0.001 database unit, no time stamp.

    python -m kuls.views.lef --gds build/<cell>/<cell>.gds --cell <cell> --out cells/<cell>/<cell>.lef
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SITE_NAME = "kuls_dh"
SITE_W_UM = 0.48
SITE_H_UM = 7.56

# pin names the frame treats as supplies (USE and SHAPE); every other labelled pin is a signal
POWER_PINS = {"VDD": ("POWER", "ABUTMENT"), "VSS": ("GROUND", "ABUTMENT"), "VDDL": ("POWER", None)}
# the MACRO CLASS of a catalogue family's cells (every other family: CORE)
FAMILY_CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
# output pin names of the library (drive side); other signal pins are inputs
OUTPUT_PINS = {"X", "Y", "Z", "Q", "QN"}

# routing/cut layers (LEF name, layer key in the kit's deck) bottom-up
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5")}
OBS_ORDER = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def layers_def_path() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"


def layer_map() -> dict[str, tuple[int, int]]:
    """Layer name (kit spelling, e.g. 'Metal1', 'Metal1.pin', 'Metal1.text', 'PR.boundary') -> (layer, datatype).

    Taken from kuls.rules (load_rules().layers), else read from the kit deck's layers_def.drc
    (lines `metal1_pin = get_polygons(8, 2)` / `metal1_text = labels(8, 25)`)."""
    wanted = ["Activ", "GatPoly", "Cont"] + [m + suf for m in METALS for suf in ("", ".pin", ".text")] + list(CUTS)
    try:  # the project's rule table (kuls.rules: layers_def.drc + the kit's layer map)
        from kuls.rules import load_rules  # noqa: PLC0415
        Lr = load_rules().layers
        m = {k: tuple(Lr[k]) for k in wanted if k in Lr}
        m["PR.boundary"] = tuple(Lr["prBoundary.bnd"])
        if all(k in m for k in ("Metal1", "Metal1.pin", "Metal1.text", "Metal3.pin")):
            return m
    except Exception:  # kuls.rules absent or incomplete: read the deck here
        pass
    names = {"activ": "Activ", "gatpoly": "GatPoly", "cont": "Cont", "prboundary": "PR"}
    for i in range(1, 6):
        names[f"metal{i}"] = f"Metal{i}"
    for i in range(1, 5):
        names[f"via{i}"] = f"Via{i}"
    m: dict[str, tuple[int, int]] = {}
    rx = re.compile(r"^(\w+?)_(drw|pin|text|boundary)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)")
    for line in layers_def_path().read_text().splitlines():
        g = rx.match(line.strip())
        if not g or g.group(1) not in names:
            continue
        base = names[g.group(1)]
        suffix = {"drw": "", "pin": ".pin", "text": ".text", "boundary": ".boundary"}[g.group(2)]
        m[base + suffix] = (int(g.group(3)), int(g.group(4)))
    # PR boundary: the kit's cells draw it on 189/4 (layers_def names only 189/0 as prboundary_drw)
    m.setdefault("PR.boundary", (189, 4))
    return m


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shape: str | None
    layer: str
    rects: list[tuple[int, int, int, int]]
    gate_area: float | None = None  # um^2
    diff_area: float | None = None  # um^2


@dataclass
class Macro:
    name: str
    width: int  # dbu
    height: int
    dbu: float
    pins: list[Pin] = field(default_factory=list)
    obs: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    klass: str = "CORE"


def macro_class(cell: str) -> str:
    """CLASS of the cell's MACRO, from its family in docs/catalogue.yaml (a cell not listed there: CORE)."""
    from kuls.flow import catalogue  # noqa: PLC0415 (yaml: loaded only when a LEF is written)

    fam = {c["name"]: c["family"] for c in catalogue.load()["cells"]}.get(cell)
    return FAMILY_CLASS.get(fam, "CORE")


class LefError(Exception):
    pass


# ---------------------------------------------------------------------------------------------- geometry
def _db():
    import klayout.db as db  # noqa: PLC0415 (not at top level: kuls is imported by other interpreters)
    return db


def rects_of(region) -> list[tuple[int, int, int, int]]:
    """Merged region -> sorted rectangles (horizontal slabs). Raises on non-Manhattan geometry."""
    db = _db()
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = t.bbox()
            if t.num_points() != 4 or db.Polygon(b).area() != t.area():
                raise LefError(f"non-Manhattan shape {poly}")
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def read_layout(gds: Path, cell: str):
    db = _db()
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise LefError(f"no cell {cell} in {gds}")
    return ly, c


def region(ly, c, ld: tuple[int, int]):
    db = _db()
    li = ly.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    return db.Region(c.begin_shapes_rec(li)).merged()


def labels(ly, c, lds: list[tuple[int, int]]) -> list[tuple[str, int, int]]:
    out = []
    for ld in lds:
        li = ly.find_layer(ld[0], ld[1])
        if li is None:
            continue
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
    return sorted(out)


def boundary(ly, c, L) -> tuple[int, int]:
    reg = region(ly, c, L["PR.boundary"])
    if reg.is_empty():
        reg = region(ly, c, L.get("PR", (189, 0)))
    if reg.is_empty():
        raise LefError("no PR boundary (189/4) in the cell")
    b = reg.bbox()
    if b.left != 0 or b.bottom != 0 or reg.count() != 1 or not reg[0].is_box():
        raise LefError(f"PR boundary must be one box with its lower-left at the origin, got {reg.bbox()}")
    return b.right, b.top


def pin_shape_faults_in(ly, c, L) -> list[str]:
    """Pin-purpose shapes (<metal>/2) of the cell that are not rectangles, each as drawn (never merged: two
    touching rectangles are fine, their union as one L polygon is not). Magic 8.3.629 keeps the port of a label
    on a non-rectangular pin polygon only if the label sits in the polygon's topmost piece; otherwise its
    extraction, and Netgen, lose the pin."""
    out = []
    for m in METALS:
        ld = L.get(m + ".pin")
        li = ly.find_layer(ld[0], ld[1]) if ld else None
        if li is None:
            continue
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if not sh.is_text() and not sh.is_box():
                poly = sh.polygon
                if poly is None:
                    out.append(f"{m}.pin shape {sh} is not a rectangle")
                elif not poly.transformed(it.trans()).is_box():
                    poly = poly.transformed(it.trans())
                    out.append(f"{m}.pin shape {poly} is not a rectangle ({poly.num_points()} points)")
            it.next()
    return out


def pin_shape_faults(gds: Path, cell: str) -> list[str]:
    ly, c = read_layout(Path(gds), cell)
    return pin_shape_faults_in(ly, c, layer_map())


def net_on_layer(metal, pin_shapes, points):
    """Drawn polygons of `metal` that touch a pin shape containing one of the label points."""
    db = _db()
    hit = db.Region()
    for x, y in points:
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        hit += pin_shapes.interacting(probe)
    if hit.is_empty():
        return hit, hit
    return hit.merged(), metal.interacting(hit).merged()


def antenna(ly, c, L, pin_names: list[str]) -> dict[str, tuple[float, float]]:
    """(gate area, diff area) in um^2 per pin, by connectivity through the cell."""
    db = _db()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, c, []))
    l2n.threads = 1

    def mk(name):
        ld = L.get(name)
        if ld is None:
            return l2n.make_polygon_layer(ly.layer(999, 999), name)
        return l2n.make_polygon_layer(ly.layer(ld[0], ld[1]), name)

    activ, poly, cont = mk("Activ"), mk("GatPoly"), mk("Cont")
    sd = activ - poly
    gate = activ & poly
    l2n.register(sd, "sd")
    l2n.register(gate, "gate")
    metals = [mk(m) for m in METALS]
    vias = [mk(v) for v in CUTS]
    texts = []
    for m in METALS:
        for suf in (".text", ".pin"):
            ld = L.get(m + suf)
            if ld is None:
                continue
            t = l2n.make_text_layer(ly.layer(ld[0], ld[1]), f"{m}{suf}_t")
            texts.append((m, t))
    l2n.connect(sd)
    l2n.connect(poly)
    l2n.connect(cont)
    l2n.connect(cont, sd)
    l2n.connect(cont, poly)
    l2n.connect(cont, metals[0])
    for i, m in enumerate(metals):
        l2n.connect(m)
        if i < len(vias):
            l2n.connect(vias[i])
            l2n.connect(m, vias[i])
            l2n.connect(vias[i], metals[i + 1])
    for m, t in texts:
        l2n.connect(metals[METALS.index(m)], t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(c.name)
    res: dict[str, tuple[float, float]] = {}
    dbu = ly.dbu
    for name in pin_names:
        net = circ.net_by_name(name) if circ else None
        if net is None:
            continue
        gate_area = (l2n.shapes_of_net(net, poly, True) & _as_region(activ)).area() * dbu * dbu
        diff_area = l2n.shapes_of_net(net, sd, True).area() * dbu * dbu
        res[name] = (gate_area, diff_area)
    return res


def _as_region(r):
    db = _db()
    return r if isinstance(r, db.Region) else db.Region(r)


# ------------------------------------------------------------------------------------------------ model
def extract(gds: Path, cell: str, directions: dict[str, str] | None = None) -> Macro:
    db = _db()
    L = layer_map()
    ly, c = read_layout(gds, cell)
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LefError(f"database unit {ly.dbu} um; the kit uses 0.001")
    w, h = boundary(ly, c, L)
    macro = Macro(cell, w, h, ly.dbu, klass=macro_class(cell))

    # labels per metal layer -> pin name -> points
    found: dict[str, dict[str, list[tuple[int, int]]]] = {}
    metal_regions = {m: region(ly, c, L[m]) for m in METALS if m in L}
    pin_regions = {m: region(ly, c, L[m + ".pin"]) for m in METALS if m + ".pin" in L}
    for m in METALS:
        lds = [L[s] for s in (m + ".text", m + ".pin") if s in L]
        for name, x, y in labels(ly, c, lds):
            found.setdefault(name, {}).setdefault(m, []).append((x, y))
    # pin shapes without any label are an error: the LEF could not name them
    for m, pr in pin_regions.items():
        pts = [p for d in found.values() for p in d.get(m, [])]
        for poly in pr.each():
            if not any(poly.inside(db.Point(x, y)) for x, y in pts):
                raise LefError(f"pin shape {poly} on {m} carries no label")

    bad = pin_shape_faults_in(ly, c, L)
    if bad:
        raise LefError("; ".join(bad))

    port_regions: dict[str, db.Region] = {m: db.Region() for m in METALS}
    directions = dict(directions or {})
    names = sorted(found)
    for name in names:
        per = found[name]
        layers_with_pins = []
        for m, pts in per.items():
            hit, net = net_on_layer(metal_regions.get(m, db.Region()), pin_regions.get(m, db.Region()), pts)
            if hit.is_empty():
                continue  # a plain net label (not on a pin shape): not a pin
            miss = [p for p in pts if hit.interacting(db.Region(db.Box(p[0] - 1, p[1] - 1, p[0] + 1, p[1] + 1))).is_empty()]
            if miss:
                raise LefError(f"label {name} on {m} at {miss} is not on a pin shape")
            if not (hit - metal_regions[m]).is_empty():
                raise LefError(f"pin shape of {name} on {m} is not covered by drawn {m}")
            layers_with_pins.append((m, net))
        if not layers_with_pins:
            continue
        if len(layers_with_pins) > 1:
            raise LefError(f"pin {name} has pin shapes on {[m for m, _ in layers_with_pins]}: one layer per pin")
        m, net = layers_with_pins[0]
        for other in macro.pins:
            if other.layer == m and not (net & port_regions[m]).is_empty():
                raise LefError(f"pins {other.name} and {name} share drawn {m} (short)")
        port_regions[m] += net
        if name in POWER_PINS:
            use, shape = POWER_PINS[name]
            direction = "INOUT"
        else:
            use, shape = "SIGNAL", None
            direction = directions.get(name, "OUTPUT" if name in OUTPUT_PINS else "INPUT")
        macro.pins.append(Pin(name, direction, use, shape, m, rects_of(net)))

    sig = [p.name for p in macro.pins if p.use == "SIGNAL"]
    if sig:
        ant = antenna(ly, c, L, sig)
        for p in macro.pins:
            if p.name in ant:
                g, d = ant[p.name]
                if p.direction == "INPUT" and g > 0:
                    p.gate_area = g
                if p.direction in ("OUTPUT", "INOUT") and d > 0:
                    p.diff_area = d

    for lay in OBS_ORDER:
        if lay not in L:
            continue
        reg = region(ly, c, L[lay])
        if lay in port_regions:
            reg = reg - port_regions[lay]
        if not reg.is_empty():
            macro.obs[lay] = rects_of(reg)
    return macro


# ----------------------------------------------------------------------------------------------- writing
def um(v: int, dbu: float = 0.001) -> str:
    s = f"{v * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def area(v: float) -> str:
    return f"{v:.4f}".rstrip("0").rstrip(".")


def site_text() -> str:
    return (f"SITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE {SITE_W_UM:.2f} BY {SITE_H_UM:.2f} ;\n"
            f"END {SITE_NAME}\n")


PIN_ORDER = {"SIGNAL": 0, "POWER": 1, "GROUND": 2}


def format_lef(macro: Macro, with_site: bool = True) -> str:
    d = macro.dbu
    o = ["# LEF of " + macro.name + ", written by kuls.views.lef from the cell's GDS. Do not edit.",
         "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if with_site:
        o += [site_text()]
    o += [f"MACRO {macro.name}", f"  CLASS {macro.klass} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {macro.name} 0 0 ;",
          f"  SIZE {um(macro.width, d)} BY {um(macro.height, d)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    for p in sorted(macro.pins, key=lambda p: (PIN_ORDER.get(p.use, 3), p.name)):
        o += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.shape:
            o.append(f"    SHAPE {p.shape} ;")
        if p.gate_area:
            o += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area(p.gate_area)} LAYER {p.layer} ;"]
        if p.diff_area:
            o.append(f"    ANTENNADIFFAREA {area(p.diff_area)} LAYER {p.layer} ;")
        o += ["    PORT", f"      LAYER {p.layer} ;"]
        for r in p.rects:
            o.append("        RECT " + " ".join(um(v, d) for v in r) + " ;")
        o += ["    END", f"  END {p.name}"]
    if macro.obs:
        o.append("  OBS")
        for lay in OBS_ORDER:
            if lay in macro.obs:
                o.append(f"    LAYER {lay} ;")
                for r in macro.obs[lay]:
                    o.append("      RECT " + " ".join(um(v, d) for v in r) + " ;")
        o.append("  END")
    o += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(o)


# ----------------------------------------------------------------------------------------------- reading
@dataclass
class LefMacro:
    name: str
    size: tuple[float, float]
    origin: tuple[float, float]
    site: str | None
    pins: dict[str, dict] = field(default_factory=dict)  # name -> {direction,use,layers:{layer:[rects um]}}
    obs: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)


def parse_lef(text: str) -> dict[str, LefMacro]:
    """Minimal LEF reader for the cell LEFs written here and the kit's stdcell LEF: MACRO SIZE ORIGIN SITE,
    PIN DIRECTION USE, PORT/OBS LAYER + RECT (POLYGON is refused: neither writes it)."""
    toks = re.sub(r"#[^\n]*", " ", text).replace(";", " ; ").split()
    macros: dict[str, LefMacro] = {}
    i, n = 0, len(toks)

    def stmt(j):  # tokens up to ';'
        k = j
        while toks[k] != ";":
            k += 1
        return toks[j:k], k + 1

    while i < n:
        t = toks[i]
        if t == "PROPERTYDEFINITIONS":
            while not (toks[i] == "END" and toks[i + 1] == "PROPERTYDEFINITIONS"):
                i += 1
            i += 2
            continue
        if t == "MACRO":
            m = LefMacro(toks[i + 1], (0.0, 0.0), (0.0, 0.0), None)
            macros[m.name] = m
            i += 2
            section = None  # (kind, name)
            layer = None
            while i < n:
                t = toks[i]
                if t == "END" and section is None and toks[i + 1] == m.name:
                    i += 2
                    break
                if t == "END":
                    nxt = toks[i + 1] if i + 1 < n else ""
                    if section and section[0] == "PIN" and nxt == section[1]:
                        section, i = None, i + 2
                    elif section and section[0] == "PORT":
                        section, i = ("PIN", section[1]), i + 1
                    elif section and section[0] == "OBS":
                        section, i = None, i + 1
                    else:
                        i += 1
                    continue
                if t == "PIN":
                    section = ("PIN", toks[i + 1])
                    m.pins[toks[i + 1]] = {"direction": None, "use": None, "layers": {}}
                    i += 2
                    continue
                if t == "PORT":
                    section, i = ("PORT", section[1]), i + 1
                    continue
                if t == "OBS":
                    section, i = ("OBS", None), i + 1
                    continue
                words, i = stmt(i)
                k = words[0]
                if section is None:
                    if k == "SIZE":
                        m.size = (float(words[1]), float(words[3]))
                    elif k == "ORIGIN":
                        m.origin = (float(words[1]), float(words[2]))
                    elif k == "SITE":
                        m.site = words[1]
                elif section[0] == "PIN":
                    if k == "DIRECTION":
                        m.pins[section[1]]["direction"] = words[1]
                    elif k == "USE":
                        m.pins[section[1]]["use"] = words[1]
                elif k == "LAYER":
                    layer = words[1]
                elif k == "RECT":
                    v = [float(x) for x in words[1:] if x != "MASK"]
                    r = (min(v[0], v[2]), min(v[1], v[3]), max(v[0], v[2]), max(v[1], v[3]))
                    if section[0] == "PORT":
                        m.pins[section[1]]["layers"].setdefault(layer, []).append(r)
                    else:
                        m.obs.setdefault(layer, []).append(r)
                elif k in ("POLYGON", "VIA"):
                    raise LefError(f"{m.name}: {k} in a PORT/OBS is not supported by this reader")
            continue
        i += 1
    return macros


def subckt_ports(cdl: Path, cell: str) -> list[str]:
    """Ports of `.SUBCKT cell ...` in a CDL/SPICE file (continuation lines '+' joined)."""
    lines = []
    for raw in Path(cdl).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        f = ln.split()
        if len(f) >= 2 and f[0].upper() == ".SUBCKT" and f[1] == cell:
            return [t for t in f[2:] if "=" not in t and t != "/"]
    raise LefError(f"no .SUBCKT {cell} in {cdl}")


def generate(gds: Path, cell: str, directions: dict[str, str] | None = None, cdl: Path | None = None) -> str:
    macro = extract(Path(gds), cell, directions)
    if cdl is not None:
        ports = set(subckt_ports(Path(cdl), cell))
        pins = {p.name for p in macro.pins}
        if ports != pins:
            raise LefError(f"GDS pins {sorted(pins)} differ from the schematic's ports {sorted(ports)} ({cdl})")
    return format_lef(macro)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--cdl", help="schematic whose .SUBCKT ports must equal the pins")
    ap.add_argument("--dir", action="append", default=[], metavar="PIN=INPUT|OUTPUT",
                    help="direction of a signal pin (default: X/Y/Z/Q/QN outputs, others inputs)")
    a = ap.parse_args(argv)
    dirs = dict(s.split("=", 1) for s in a.dir)
    try:
        text = generate(Path(a.gds), a.cell, dirs, Path(a.cdl) if a.cdl else None)
    except LefError as e:
        print(f"lef: {a.cell}: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"lef: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
