"""Independent reading of a cell LEF against the cell's GDS and schematic (part of `make lefcheck`).

Regenerating the LEF and comparing it with the committed file only catches an edit: a fault in the writer is in
both. So this module imports nothing from kuls.views and reads every figure its own way:
- the LEF's geometry through KLayout's own LEF reader (klayout.db, LEFDEF import: <layer>.PIN / <layer>.OBS), its
  PIN attributes (DIRECTION, USE, ANTENNA*) with the small tokenizer below;
- the GDS layer numbers from the kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp), not from
  the project's rule table the writer uses;
- each pin's net by its own flood fill over merged shapes (Metal5 .. Metal1, vias, Cont, GatPoly, source/drain
  Activ = Activ - GatPoly), not by KLayout's LayoutToNetlist the writer uses;
- the schematic: DIRECTION from the CDL's `*.PININFO` (written from the Hdl21 port directions: I, O, B), USE from
  the devices: a net that is the body of an NMOS is GROUND, of a PMOS POWER, any other port on a transistor
  SIGNAL (tests/test_lef.py holds this reading against the kit's own CDL and LEF, cell by cell). A port on no
  transistor (a row cell: the tap, a fill) takes its USE from the cell's committed Liberty files beside the CDL
  (<cell>_*.lib, read here with a regex of its own): a pg_pin of pg_type primary_power / backup_power is POWER,
  primary_ground / backup_ground GROUND; every such file must agree, and a port none of them declares stays
  unread (a finding).

Checks (each returns findings; none = pass):
- pins_vs_schematic: every LEF pin has the DIRECTION and USE the schematic gives it, and the same pin set;
- obs_cover: every drawn Metal1..Metal5 and Via1..Via4 shape of the GDS lies under the LEF's PORT or OBS
  geometry of its layer (a router may not touch what the LEF does not show), and nothing of PORT or OBS lies
  off drawn shapes; zero area either way (one 5 nm grid step fails);
- antenna: the kit's convention, read off its own LEF (tests/test_lef.py checks it against all of
  sg13g2_stdcell): a SIGNAL pin states ANTENNAGATEAREA = the area of GatPoly & Activ on its net when that is
  non-zero, ANTENNADIFFAREA = the area of source/drain Activ on its net when that is non-zero, each on the pin's
  PORT layer, in um^2; a supply pin states neither. Equal to the LEF's 4 decimals (|d| <= 0.00005 um^2).
"""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
ANT_TOL = 0.00005  # um^2: half the last printed digit of the LEF's 4-decimal areas
PININFO_DIR = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def _db():
    import klayout.db as db  # noqa: PLC0415
    return db


def kit_layers() -> dict[str, tuple[int, int]]:
    """'Metal1.drawing' -> (8, 0), ... from the kit's sg13g2.lyp."""
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    out = {}
    for p in ET.parse(lyp).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        m = re.fullmatch(r"\s*(\d+)/(\d+)\s*", src or "")
        if name and m:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return out


# ----------------------------------------------------------------------------------------------- LEF reading
def lef_geometry(lef_path: Path, cell: str) -> dict[str, dict[str, "object"]]:
    """{layer: {"PIN": Region, "OBS": Region}} of the macro, as KLayout's LEF reader sees it (dbu 0.001)."""
    db = _db()
    ly = db.Layout()
    ly.dbu = 0.001
    opt = db.LoadLayoutOptions()
    opt.lefdef_config.dbu = 0.001
    ly.read(str(lef_path), opt)
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"KLayout's LEF reader finds no MACRO {cell} in {lef_path}")
    out: dict[str, dict] = {}
    for li in ly.layer_indexes():
        name = ly.get_info(li).name or ""
        if "." not in name:
            continue
        lay, kind = name.rsplit(".", 1)
        if kind in ("PIN", "OBS"):
            reg = db.Region(c.begin_shapes_rec(li)).merged()
            out.setdefault(lay, {"PIN": db.Region(), "OBS": db.Region()})[kind] += reg
    return out


def lef_pin_attrs(text: str, cell: str) -> dict[str, dict]:
    """{pin: {"DIRECTION": str|None, "USE": str|None, "layers": [PORT layers], "ANTENNAGATEAREA": [(v, layer)],
    "ANTENNADIFFAREA": [(v, layer)]}} of MACRO cell."""
    toks = re.sub(r"#[^\n]*", " ", text).replace(";", " ; ").split()
    try:
        i = next(k for k in range(len(toks) - 1) if toks[k] == "MACRO" and toks[k + 1] == cell) + 2
    except StopIteration:
        raise ValueError(f"no MACRO {cell} in the LEF") from None
    pins: dict[str, dict] = {}
    cur = None
    while i < len(toks):
        t = toks[i]
        if t == "END" and i + 1 < len(toks) and toks[i + 1] == cell and cur is None:
            break
        if t == "PIN" and cur is None:
            cur = toks[i + 1]
            pins[cur] = {"DIRECTION": None, "USE": None, "layers": [], "ANTENNAGATEAREA": [], "ANTENNADIFFAREA": []}
            i += 2
            continue
        if cur is not None and t == "END" and i + 1 < len(toks) and toks[i + 1] == cur:
            cur, i = None, i + 2
            continue
        if cur is not None and t in ("DIRECTION", "USE"):
            pins[cur][t] = toks[i + 1]
        elif cur is not None and t == "LAYER":
            pins[cur]["layers"].append(toks[i + 1])
        elif cur is not None and t in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            lay = toks[i + 3] if toks[i + 2] == "LAYER" else None
            pins[cur][t].append((float(toks[i + 1]), lay))
            while toks[i] != ";":  # its LAYER word is not a PORT layer
                i += 1
        i += 1
    return pins


# ------------------------------------------------------------------------------------------ schematic reading
def schematic_pins(cdl: Path, cell: str) -> dict[str, dict]:
    """{port: {"DIRECTION": ..., "USE": ...}} from the CDL: PININFO for the direction, device bodies for USE."""
    lines: list[str] = []
    for raw in Path(cdl).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, info, inside, nbody, pbody, wired = None, {}, False, set(), set(), set()
    for ln in lines:
        f = ln.split()
        if not f:
            continue
        if f[0].upper() == ".SUBCKT":
            inside = f[1] == cell
            if inside:
                ports = [t for t in f[2:] if "=" not in t]
            continue
        if f[0].upper() == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        if f[0].upper() == "*.PININFO":
            for t in f[1:]:
                n, _, d = t.rpartition(":")
                info[n] = d.upper()
        elif f[0][0].upper() == "M" and len(f) >= 6:
            model = f[5].lower()  # M d g s b model
            (nbody if "nmos" in model else pbody if "pmos" in model else set()).add(f[4])
            wired.update(f[1:5])
    if ports is None:
        raise ValueError(f"no .SUBCKT {cell} in {cdl}")
    out = {}
    for p in ports:
        # a port on no MOS at all (a fill, a diode-only cell): the devices cannot tell, None
        use = "GROUND" if p in nbody else "POWER" if p in pbody else "SIGNAL" if p in wired else None
        out[p] = {"DIRECTION": PININFO_DIR.get(info.get(p, ""), None), "USE": use}
    return out


PG_USE = {"primary_power": "POWER", "backup_power": "POWER", "primary_ground": "GROUND",
          "backup_ground": "GROUND"}


def liberty_pg_use(folder: Path, cell: str) -> tuple[dict[str, str], list[str]]:
    """({pg pin: USE}, findings) from every committed Liberty file of the cell in `folder`."""
    uses: dict[str, str] = {}
    probs = []
    files = sorted(Path(folder).glob(f"{cell}_*.lib"))
    for f in files:
        text = re.sub(r"/\*.*?\*/", " ", f.read_text(), flags=re.S)
        m = re.search(r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
        if not m:
            probs.append(f"{f.name}: no cell ({cell})")
            continue
        for name, body in re.findall(r"\bpg_pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{([^{}]*)\}", text[m.end():]):
            t = re.search(r"pg_type\s*:\s*\"?(\w+)\"?\s*;", body)
            use = PG_USE.get(t.group(1)) if t else None
            if use is None:
                probs.append(f"{f.name}: pg_pin {name} has no power/ground pg_type")
            elif uses.setdefault(name, use) != use:
                probs.append(f"{f.name}: pg_pin {name} is {use}, another file of {cell} says {uses[name]}")
    return uses, probs


def pins_vs_schematic(lef_text: str, cell: str, cdl: Path) -> list[str]:
    lp = lef_pin_attrs(lef_text, cell)
    sp = schematic_pins(cdl, cell)
    probs = []
    if any(v["USE"] is None for v in sp.values()):      # ports on no transistor: the Liberty's pg_pins say
        lib_use, lib_probs = liberty_pg_use(Path(cdl).parent, cell)
        probs += lib_probs
        for n, v in sp.items():
            if v["USE"] is None and n in lib_use:
                v["USE"] = lib_use[n]
    if set(lp) != set(sp):
        probs.append(f"LEF pins {sorted(lp)} differ from the schematic ports {sorted(sp)}")
    for name in sorted(set(lp) & set(sp)):
        if sp[name]["DIRECTION"] is None:
            probs.append(f"pin {name}: the schematic's PININFO gives no direction")
        if sp[name]["USE"] is None:
            probs.append(f"pin {name}: on no transistor of the schematic and no pg_pin of its Liberty, its USE cannot "
                         "be read")
        for key in ("DIRECTION", "USE"):
            if sp[name][key] is not None and lp[name][key] != sp[name][key]:
                probs.append(f"pin {name}: {key} {lp[name][key]} in the LEF, {sp[name][key]} by the schematic")
    return probs


# ---------------------------------------------------------------------------------------------- GDS reading
class Gds:
    """Merged drawn layers of a cell (kit layer numbers) and its labels."""

    def __init__(self, gds: Path, cell: str, layout=None):
        db = _db()
        if layout is None:
            layout = db.Layout()
            layout.read(str(gds))
        self.ly = layout
        self.c = self.ly.cell(cell)
        if self.c is None:
            raise ValueError(f"no cell {cell} in {gds}")
        K = kit_layers()
        self.K = K
        self.reg = {n: self._region(K[n + ".drawing"]) for n in ["Activ", "GatPoly", "Cont"] + METALS + VIAS}
        self.reg["sd"] = (self.reg["Activ"] - self.reg["GatPoly"]).merged()

    def _region(self, ld):
        db = _db()
        li = self.ly.find_layer(*ld)
        return db.Region(self.c.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    def labels(self, metal: str) -> list[tuple[str, int, int]]:
        """Texts on <metal>.text (the kit's pin label purpose) and <metal>.pin."""
        out = []
        for purpose in (".text", ".pin"):
            ld = self.K.get(metal + purpose)
            li = self.ly.find_layer(*ld) if ld else None
            if li is None:
                continue
            it = self.c.begin_shapes_rec(li)
            while not it.at_end():
                if it.shape().is_text():
                    t = it.shape().text.transformed(it.trans())
                    out.append((t.string, t.x, t.y))
                it.next()
        return out

    # conductors that touch with area: metal stack, contacts to gate poly and source/drain diffusion
    EDGES = [("Metal1", "Cont"), ("Cont", "GatPoly"), ("Cont", "sd")] + \
            [(m, v) for m, v in zip(METALS, VIAS)] + [(v, m) for v, m in zip(VIAS, METALS[1:])]

    def net(self, name: str, metals: list[str]) -> dict:
        """Flood fill from the drawn shapes of `metals` under the label(s) `name` on them: {layer: Region}."""
        db = _db()
        net = {k: db.Region() for k in self.reg}
        for metal in metals:
            for n, x, y in self.labels(metal):
                if n == name:
                    net[metal] += self.reg[metal].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            net[metal].merge()
        grown = True
        while grown:
            grown = False
            for a, b in self.EDGES + [(b, a) for a, b in self.EDGES]:
                if net[a].is_empty():
                    continue
                new = (net[b] + self.reg[b].overlapping(net[a])).merged()
                if new.area() > net[b].area():
                    net[b], grown = new, True
        return net

    def antenna(self, name: str, metals: list[str]) -> tuple[float, float]:
        """(gate area, diffusion area) in um^2 of the net labelled `name` on `metals`."""
        n = self.net(name, metals)
        dbu2 = self.ly.dbu ** 2
        return (n["GatPoly"] & self.reg["Activ"]).area() * dbu2, n["sd"].area() * dbu2


def antenna_check(lef_text: str, gds: Path, cell: str, g: Gds | None = None) -> list[str]:
    g = g or Gds(gds, cell)
    probs = []
    for name, p in sorted(lef_pin_attrs(lef_text, cell).items()):
        stated = {k: p[k] for k in ("ANTENNAGATEAREA", "ANTENNADIFFAREA")}
        if p["USE"] in ("POWER", "GROUND"):
            for k, v in stated.items():
                if v:
                    probs.append(f"pin {name}: supply pin states {k} {v}")
            continue
        lays = sorted({lay for lay in p["layers"] if lay in METALS})
        if not lays:
            probs.append(f"pin {name}: no metal in its PORT")
            continue
        gate, diff = g.antenna(name, lays)
        if gate == 0 and diff == 0:
            probs.append(f"pin {name}: no gate and no diffusion on its net in the GDS (no label on {lays}?)")
        for k, want in (("ANTENNAGATEAREA", gate), ("ANTENNADIFFAREA", diff)):
            got = stated[k]
            if want > 0 and not got:
                probs.append(f"pin {name}: {k} missing, the GDS gives {want:.4f} um2")
            elif want == 0 and got:
                probs.append(f"pin {name}: {k} {got[0][0]} stated, the GDS gives none on its net")
            elif got:
                # one statement per PORT metal layer (the kit states a Metal1+Metal2 pin on both)
                if sorted(vl or "" for _, vl in got) != lays:
                    probs.append(f"pin {name}: {k} on LAYER {[vl for _, vl in got]}, the pin is on {lays}")
                for v, vl in got:
                    if abs(v - want) > ANT_TOL + 1e-12:
                        probs.append(f"pin {name}: {k} {v} LAYER {vl} in the LEF, {want:.5f} um2 from the GDS")
    return probs


def obs_cover(lef_path: Path, gds: Path, cell: str, g: Gds | None = None) -> list[str]:
    g = g or Gds(gds, cell)
    lef = lef_geometry(Path(lef_path), cell)
    db = _db()
    probs = []
    for lay in METALS + VIAS:
        drawn = g.reg[lay]
        shown = db.Region()
        if lay in lef:
            shown = (lef[lay]["PIN"] + lef[lay]["OBS"]).merged()
        bare = drawn - shown
        if not bare.is_empty():
            probs.append(f"{lay}: {bare.count()} drawn shape part(s), {bare.area() / 1e6:.6f} um2, neither PORT nor "
                         f"OBS in the LEF (first at {bare.bbox()})")
        extra = shown - drawn
        if not extra.is_empty():
            probs.append(f"{lay}: {extra.area() / 1e6:.6f} um2 of PORT/OBS off the drawn shapes (at {extra.bbox()})")
    return probs


def check(lef_path: Path, gds: Path, cell: str, cdl: Path | None) -> dict[str, list[str]]:
    """All three readings: {"schematic": [...], "obs_cover": [...], "antenna": [...]}."""
    text = Path(lef_path).read_text()
    g = Gds(Path(gds), cell)
    out = {"obs_cover": obs_cover(Path(lef_path), Path(gds), cell, g),
           "antenna": antenna_check(text, Path(gds), cell, g)}
    out["schematic"] = pins_vs_schematic(text, cell, Path(cdl)) if cdl else ["no schematic (--cdl) given"]
    return out
