"""Every number printed in a report, a datasheet or the pending list, traced to the file it comes from.

An independent reader: it imports nothing from kuls. It reads reports/*.md, cells/<cell>/datasheet.md and
docs/pending.yaml with its own parsing (markdown tables line by line, YAML nodes with their positions) and their
sources with its own readers (result JSON, LEF SIZE/SITE, the Liberty with its declared units, the CDL,
docs/targets.yaml, docs/catalogue.yaml), so that a fault in a writer (kuls.flow.report, kuls.views.datasheet,
kuls.flow.pending/targets/catalogue), a figure doubled, a unit changed, a row dropped, shows as a printed number
that disagrees with its source, even when every view was regenerated with the faulty writer.

Rules
- A number is a run of digits (decimal part, exponent, a sign after a space) that is not part of a name (`x1`,
  `1p20V`, `sg13g2`, `c0380`) nor an exponent (`VDD^2`). Every one must be claimed by a rule below and agree
  with its source within half a unit of its last printed digit ("9.62" stands for 9.615..9.625, the ends
  included); a number no rule claims is a failure: nothing is skipped. Text quoted from a source (a target's
  figure, a reason in kuls/circuits/<family>.py) is compared whole, and its numbers are that source's.
- A table is read by its header and each cell by a pattern: a cell that is not its pattern is a failure, and
  each table must hold a row for every item of its source (every target of the cell, every committed bench
  corner and Monte Carlo case, every pin, every CDL device, every Liberty table and leakage state).
- docs/pending.yaml must hold a row for every catalogue item this reader finds not built (its file missing or
  without what docs/catalogue.yaml says it declares, a Liberty corner's file missing or of another corner, no
  layout or no test naming a damage kind, the cell neither instantiated in the block's Verilog nor placed by
  the placement variables of its config) and every target it finds not met;
  each row's fields are checked against their sources. `make release` runs this part (--only pending): it
  refuses a list shorter than the catalogue and the results say, whatever the generator wrote.

Sources per document
- reports/<cell>.md: figures table from docs/targets.yaml and the file each target names (reports/results/*.json,
  the committed LEF); size table from the committed LEF and the kit's LEF (sites and rows of the kit's
  CoreSite); bench table from build/results/bench_<cell>_<corner>.json, its heading from their setup and the
  input PULSE of the deck each ran (build/<cell>/char/bench_<kind>_<corner>/tran/deck.sp); Monte Carlo table
  from reports/results/mc_<cell>_<case>.json and the case's conditions in kuls/char/mc.py (CASES, read as
  data); pin access from build/results/pinaccess_<cell>.json.
- reports/compare.md: reports/results/compare.json (kuls.compare/1: each EDP also as delay x energy, each ratio
  also as the first cell's EDP over the reference cell's), the committed vmin files reports/results/vmin_<cell>.json
  it names (a missing one must read "not measured yet"), kuls/char/vmin.py's CASES (read as data) and the lines of
  the reference file it quotes (compared whole with the file).
- reports/sizing_<cell>.md: the committed summary reports/results/sizing_<cell>.json of `make sizing`, and
  cells/<cell>/search.yaml where they state the same (seed, counts, screen points, allowance, start sizes).
- cells/<cell>/datasheet.md: the committed Liberty (units as declared), the committed LEF, the committed CDL,
  the ADDED reasons of kuls/circuits/<family>.py, build/results/bench_<cell>_<corner>.json.
- docs/pending.yaml: docs/catalogue.yaml, docs/targets.yaml and the files they name.
- a row cell's (family tap or fill in docs/catalogue.yaml) reports/<cell>.md and cells/<cell>/datasheet.md: its
  committed LEF (SIZE, SITE, CLASS) and Liberty (area, voltage_map, operating_conditions, leakage_power per pg pin,
  cell_leakage_power, in the declared units), the kit's LEF (SIZE of its fills, sites and rows of its CoreSite)
  and the kit's typical Liberty (area, cell_leakage_power in its leakage_power_unit); every kit fill the page
  names, and the cell itself, must have its row.

    python -m kuls.signoff.figcheck [--root R] [--only report datasheet pending] [--json F]
"""
from __future__ import annotations

import argparse
import ast
import json
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
KIT_SITE = "CoreSite"

# printed unit -> SI factor (its own table: a target's `scale` must agree with it)
UNITS = {"V": 1.0, "mV": 1e-3, "ns": 1e-9, "ps": 1e-12, "fJ": 1e-15, "pJ": 1e-12, "nW": 1e-9, "uW": 1e-6,
         "fF": 1e-15, "sites": 1.0, "samples": 1.0, "ratio": 1.0}
SI = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
REL = 1e-9      # floating-point slack on the half unit: exactly at the half passes, 1e-6 of a unit past fails

# ============================================================================================ numbers


NUM_RE = re.compile(r"\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
NUM = r"[-+\u2212]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def numbers(text: str) -> list[tuple[int, int]]:
    """Spans of the numbers printed in text, with their sign where one stands before them."""
    out = []
    for m in NUM_RE.finditer(text):
        s, e = m.span()
        b = text[s - 1] if s else ""
        if b and (b.isalnum() or b in "_^"):           # part of a name (x1, 1p20V, sg13g2) or an exponent (VDD^2)
            continue
        if b == "." and not (s >= 2 and text[s - 2] == "."):    # a name's dotted part; '1..200' is a range
            continue
        if b and b in "-+\u2212" and (s < 2 or not (text[s - 2].isalnum() or text[s - 2] in "_.)")):
            s -= 1                               # '-25', but not the '-' of '20-80'
        out.append((s, e))
    return out


def parse_number(tok: str) -> tuple[float, float]:
    """(value, one unit of the last printed digit)."""
    m = re.fullmatch(r"([-+]?)(\d+)(?:\.(\d+))?(?:[eE]([-+]?\d+))?", tok.replace("\u2212", "-"))
    if not m:
        raise ValueError(f"not a number: {tok!r}")
    return float(tok.replace("\u2212", "-")), 10.0 ** (int(m.group(4) or 0) - len(m.group(3) or ""))


def agrees(printed: str, expected: float) -> bool:
    """Within half a unit of the printed number's last digit (the half itself passes), in exact decimals (a
    double printed in full, as docs/pending.yaml quotes values, is compared to its exact binary value)."""
    d = Decimal(printed.replace("\u2212", "-"))
    unit = Decimal(1).scaleb(d.as_tuple().exponent)
    return abs(d - Decimal(expected)) <= unit / 2 * (1 + Decimal(REL))


# ============================================================================================ patterns
# A pattern is a list of parts: str (literal text; a number in it is claimed by nothing), N (a number and the
# value(s) it must agree with), Q (text quoted from a source: compared whole, its numbers are that source's),
# WILD (any text; a number in it is claimed by nothing).

@dataclass
class N:
    value: object            # float, None (printed "-"), or a list of floats that must all agree
    src: str
    decimals: int | None = None


@dataclass
class Q:
    text: str
    src: str


WILD = object()


def _regex(parts) -> re.Pattern:
    rx = []
    for p in parts:
        if isinstance(p, N):
            rx.append(f"(-|{NUM})")
        elif isinstance(p, Q):
            rx.append(f"({re.escape(p.text)})")
        elif p is WILD:
            rx.append(".*?")
        else:
            rx.append(re.escape(p))
    return re.compile("".join(rx))


def show(parts) -> str:
    def num(p):
        v = p.value[0] if isinstance(p.value, list) and p.value else p.value
        return "-" if v is None else f"<{v:.6g}>" if isinstance(v, (int, float)) else "<?>"
    return "".join(num(p) if isinstance(p, N) else p.text if isinstance(p, Q) else "..." if p is WILD else p
                   for p in parts)


# ============================================================================================ documents

@dataclass
class Cell:
    text: str
    col: int                 # offset of text in its line


@dataclass
class Table:
    heading: str
    header: list[Cell]
    header_line: int
    rows: list[tuple[int, list[Cell]]]


def _cells(line: str) -> list[Cell]:
    out, pos = [], line.index("|") + 1
    for raw in line.strip().strip("|").split("|"):
        start = line.index(raw, pos) if raw else pos
        lead = len(raw) - len(raw.lstrip())
        out.append(Cell(raw.strip(), start + lead))
        pos = start + len(raw) + 1
    return out


class Doc:
    def __init__(self, root: Path, rel: str):
        self.rel = rel
        self.path = root / rel
        self.text = self.path.read_text() if self.path.is_file() else ""
        self.lines = self.text.splitlines()
        self.covered: list[list[tuple[int, int]]] = [[] for _ in self.lines]
        self.failures: list[str] = []
        self.traced = 0
        self.unsourced = False       # its source cannot be read: every number of it is untraced
        self._tables: list[Table] | None = None

    def fail(self, line: int | None, msg: str) -> None:
        self.failures.append(f"{self.rel}{'' if line is None else f':{line + 1}'}: {msg}")

    # ---- matching
    def match(self, i: int, cell: Cell, parts, what: str, full: bool = True) -> bool:
        rx = _regex(parts)
        m = rx.fullmatch(cell.text) if full else rx.search(cell.text)
        if not m:
            self.fail(i, f"{what}: {cell.text!r} is not {show(parts)!r}")
            return False
        g = 0
        for p in parts:
            if not isinstance(p, (N, Q)):
                continue
            g += 1
            s, e = m.span(g)
            self.covered[i].append((cell.col + s, cell.col + e))
            if isinstance(p, N):
                self._number(i, m.group(g), p, what)
        return True

    def _number(self, i: int, tok: str, p: N, what: str) -> None:
        if p.value is None or tok == "-":
            if not (p.value is None and tok == "-"):
                self.fail(i, f"{what}: printed {tok!r}, {p.src} holds {p.value!r}")
            return
        values = p.value if isinstance(p.value, list) else [p.value]
        bad = [v for v in values if v is None or not agrees(tok, v)]
        if bad or not values:
            gives = ", ".join("none" if v is None else f"{v:.9g}" for v in (bad or values)) or "nothing"
            self.fail(i, f"{what}: printed {tok}, {p.src} gives {gives}")
        elif p.decimals is not None and len(tok.partition(".")[2]) != p.decimals:
            self.fail(i, f"{what}: printed {tok} with {len(tok.partition('.')[2])} decimals, {p.src} says {p.decimals}")
        else:
            self.traced += 1

    def line(self, i: int) -> Cell:
        return Cell(self.lines[i], 0)

    def find(self, prefix: str) -> list[int]:
        return [i for i, ln in enumerate(self.lines) if ln.startswith(prefix)]

    # ---- tables
    def tables(self) -> list[Table]:
        if self._tables is None:
            self._tables, heading, i = [], "", 0
            while i < len(self.lines):
                ln = self.lines[i]
                if ln.startswith("#"):
                    heading = ln
                below = self.lines[i + 1] if i + 1 < len(self.lines) else ""
                if ln.startswith("|") and re.fullmatch(r"\|(\s*-+\s*\|)+", below):
                    t = Table(heading, _cells(ln), i, [])
                    i += 2
                    while i < len(self.lines) and self.lines[i].startswith("|"):
                        t.rows.append((i, _cells(self.lines[i])))
                        i += 1
                    self._tables.append(t)
                    continue
                i += 1
        return self._tables

    def table(self, first: str) -> Table | None:
        """The table whose first header cell starts with `first`; a failure if there is none or several."""
        found = [t for t in self.tables() if t.header[0].text.startswith(first)]
        if len(found) != 1:
            self.fail(None, f"{len(found)} tables headed {first!r}, expected one")
            return None
        return found[0]

    def table_with(self, header: list[str]) -> Table | None:
        """The one table whose header is exactly `header`; a failure if there is none or several."""
        found = [t for t in self.tables() if [c.text for c in t.header] == header]
        if len(found) != 1:
            self.fail(None, f"{len(found)} tables with the header {header}, expected one")
            return None
        return found[0]

    def row_cells(self, t: Table, i: int, cells: list[Cell]) -> bool:
        if len(cells) != len(t.header):
            self.fail(i, f"row of {len(cells)} cells under a header of {len(t.header)}")
            return False
        return True

    def header_is(self, t: Table, names: list[str]) -> bool:
        got = [c.text for c in t.header]
        if got != names:
            self.fail(t.header_line, f"header {got} is not {names}")
            return False
        return True

    def finish(self) -> None:
        """Every number of the document claimed by some rule."""
        if not self.path.is_file():
            self.fail(None, "missing")
            return
        if self.unsourced:           # one failure for the document, not one per number
            n = sum(len(numbers(ln)) for ln in self.lines)
            self.fail(None, f"none of its {n} numbers can be traced")
            return
        for i, ln in enumerate(self.lines):
            for s, e in numbers(ln):
                if not any(a <= s and e <= b for a, b in self.covered[i]):
                    self.fail(i, f"number {ln[s:e]} traced to no source: {ln.strip()[:120]!r}")


# ============================================================================================ sources


class SourceError(ValueError):
    pass


def read_json(path: Path, schema: str | None = None, cell: str | None = None) -> dict:
    if not path.is_file():
        raise SourceError(f"{path.name} missing")
    data = json.loads(path.read_text())
    if schema and data.get("schema") != schema:
        raise SourceError(f"{path.name}: schema {data.get('schema')!r}, not {schema!r}")
    if cell and data.get("cell") != cell:
        raise SourceError(f"{path.name}: cell {data.get('cell')!r}, not {cell!r}")
    return data


def dotted(data, key: str):
    for part in key.split("."):
        if data is None:
            return None
        if not isinstance(data, dict) or part not in data:
            raise SourceError(f"no {key}")
        data = data[part]
    return data


# ---------------------------------------------------------------------------------------------- LEF

def lef_macro(text: str, name: str) -> tuple[float, float, str | None]:
    m = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.S | re.M)
    if not m:
        raise SourceError(f"no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", m.group(1), re.M)
    if not size:
        raise SourceError(f"MACRO {name} has no SIZE")
    return float(size.group(1)), float(size.group(2)), site.group(1) if site else None


def lef_site(text: str, name: str) -> tuple[float, float]:
    m = re.search(rf"^SITE\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.S | re.M)
    size = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not size:
        raise SourceError(f"no SITE {name} with a SIZE")
    return float(size.group(1)), float(size.group(2))


def kit_lef() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF


# ---------------------------------------------------------------------------------------------- Liberty

@dataclass
class LGroup:
    name: str
    args: list[str]
    attrs: dict = field(default_factory=dict)      # name -> list of values (str or list of str)
    groups: list = field(default_factory=list)

    def attr(self, name: str):
        v = self.attrs.get(name)
        if not v:
            raise SourceError(f"{self.name}({','.join(self.args)}) has no {name}")
        if len(v) > 1:
            raise SourceError(f"{self.name}({','.join(self.args)}) has {name} {len(v)} times")
        return v[0]

    def num(self, name: str) -> float:
        return float(self.attr(name))

    def sub(self, name: str, *args: str) -> list["LGroup"]:
        return [g for g in self.groups if g.name == name and (not args or g.args == list(args))]

    def one(self, name: str, *args: str) -> "LGroup":
        found = self.sub(name, *args)
        if len(found) != 1:
            raise SourceError(f"{len(found)} groups {name}({', '.join(args)}) in {self.name}({','.join(self.args)})")
        return found[0]


def parse_liberty(text: str) -> LGroup:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = re.findall(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+', text)
    pos = 0

    def unq(t: str) -> str:
        return t[1:-1] if t.startswith('"') else t

    def body(g: LGroup) -> None:
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                g.attrs.setdefault(name, []).append(unq(toks[pos + 1]))
                pos += 2
                if toks[pos] == ";":
                    pos += 1
                continue
            if toks[pos] != "(":
                raise SourceError(f"Liberty: unexpected {toks[pos]!r} after {name}")
            pos += 1
            args = []
            while toks[pos] != ")":
                if toks[pos] != ",":
                    args.append(unq(toks[pos]))
                pos += 1
            pos += 1
            if toks[pos] == "{":
                pos += 1
                sub = LGroup(name, args)
                body(sub)
                pos += 1
                g.groups.append(sub)
            else:
                g.attrs.setdefault(name, []).append(args)
                if toks[pos] == ";":
                    pos += 1

    top = LGroup("", [])
    toks.append("}")
    body(top)
    libs = top.sub("library")
    if len(libs) != 1:
        raise SourceError("Liberty: not one library group")
    return libs[0]


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(rf"\s*([\d.]+)\s*([kmunpf]?){base}\s*", text)
    if not m:
        raise SourceError(f"Liberty unit {text!r} is not a multiple of {base}")
    return float(m.group(1)) * SI[m.group(2)]


@dataclass
class Liberty:
    lib: LGroup
    cell: LGroup
    time: float              # SI per Liberty unit
    cap: float
    volt: float
    leak: float

    @property
    def energy(self) -> float:
        """internal_power tables are energies in capacitive_load_unit x voltage_unit^2"""
        return self.cap * self.volt ** 2

    def table(self, g: LGroup) -> tuple[list[float], list[float], list[list[float]]]:
        def floats(s) -> list[float]:
            return [float(x) for x in (",".join(s) if isinstance(s, list) else s).replace(",", " ").split()]
        tmpl = None
        if g.args:
            for kind in ("lu_table_template", "power_lut_template"):
                tmpl = next(iter(self.lib.sub(kind, g.args[0])), None) or tmpl
        idx = []
        for k in ("index_1", "index_2"):
            src = g.attrs.get(k) or (tmpl.attrs.get(k) if tmpl else None)
            if not src:
                raise SourceError(f"{g.name}: no {k}")
            idx.append(floats(src[0]))
        rows = [floats(r) for r in g.attr("values")]
        if len(rows) != len(idx[0]) or any(len(r) != len(idx[1]) for r in rows):
            raise SourceError(f"{g.name}: values are not {len(idx[0])} x {len(idx[1])}")
        return idx[0], idx[1], rows


def read_liberty(path: Path, cell: str) -> Liberty:
    lib = parse_liberty(path.read_text())
    cap = lib.attr("capacitive_load_unit")
    if not isinstance(cap, list) or len(cap) != 2:
        raise SourceError("Liberty: capacitive_load_unit is not (value, unit)")
    return Liberty(lib, lib.one("cell", cell), _unit(lib.attr("time_unit"), "s"),
                   float(cap[0]) * _unit("1" + cap[1].lower(), "f"),
                   _unit(lib.attr("voltage_unit"), "V"), _unit(lib.attr("leakage_power_unit"), "W"))


KIT_LIB = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def kit_lib() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIB


def kit_liberty_cell(path: Path, name: str) -> tuple[LGroup, float]:
    """(the cell group, SI watts per leakage unit) of one cell of a large Liberty: its group cut out and read."""
    text = path.read_text()
    m = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text, re.M)
    if not m:
        raise SourceError(f"{path.name}: no cell ({name})")
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            break
    unit = re.search(r'^\s*leakage_power_unit\s*:\s*"?([^";]+)"?\s*;', text, re.M)
    if not unit:
        raise SourceError(f"{path.name}: no leakage_power_unit")
    lib = parse_liberty("library (kit) {\n" + text[m.start():i] + "\n}\n")
    return lib.one("cell", name), _unit(unit.group(1), "W")


def row_family(root: Path, cell: str) -> str | None:
    """tap / fill when docs/catalogue.yaml lists the cell in one of those families."""
    cat = yaml.safe_load((root / "docs" / "catalogue.yaml").read_text())
    fam = {c["name"]: c["family"] for c in cat["cells"]}.get(cell)
    return fam if fam in ("tap", "fill") else None


# ---------------------------------------------------------------------------------------------- CDL

def _si_value(text: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise SourceError(f"CDL value {text!r}")
    pre = m.group(2)[:1].lower()
    return float(m.group(1)) * SI.get(pre, 1.0) if pre in SI else float(m.group(1))


def read_cdl(path: Path, cell: str) -> list[dict]:
    """The M devices of .SUBCKT cell: name, d g s b, model, w and l in um, ng."""
    lines, cur = [], ""
    for ln in path.read_text().splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            lines.append(cur)
            cur = ln
    lines.append(cur)
    devs, inside = [], False
    for ln in lines:
        w = ln.split()
        if not w or ln.startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT":
            inside = w[1] == cell
        elif w[0].upper() == ".ENDS":
            inside = False
        elif inside and w[0][0].upper() == "M":
            p = dict(x.split("=", 1) for x in w[6:] if "=" in x)
            devs.append({"name": w[0], "d": w[1], "g": w[2], "s": w[3], "b": w[4], "model": w[5],
                         "w": _si_value(p["w"]) / 1e-6, "l": _si_value(p["l"]) / 1e-6, "ng": int(p.get("ng", 1))})
    if not devs:
        raise SourceError(f"{path.name}: no M device in .SUBCKT {cell}")
    return devs


def added_reasons(root: Path, cell: str) -> dict[str, str]:
    """The ADDED literal (device -> why) of the cell family's source kuls/circuits/<family>.py."""
    src = root / "kuls" / "circuits" / f"{cell.removeprefix('kuls_').rsplit('_', 1)[0]}.py"
    if not src.is_file():
        return {}
    for node in ast.parse(src.read_text()).body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == "ADDED" for t in node.targets):
            return ast.literal_eval(node.value)
    return {}


def py_constants(src: Path) -> dict:
    """A module's top-level NAME = <literal> assignments (also `A, B = 1, 2`), read as data, not imported."""
    out = {}
    for node in ast.parse(src.read_text()).body:
        if not isinstance(node, ast.Assign):
            continue
        for t in node.targets:
            try:
                if isinstance(t, ast.Name):
                    out[t.id] = ast.literal_eval(node.value)
                elif isinstance(t, ast.Tuple) and isinstance(node.value, ast.Tuple):
                    for n, v in zip(t.elts, node.value.elts):
                        if isinstance(n, ast.Name):
                            out[n.id] = ast.literal_eval(v)
            except ValueError:
                continue
    return out


def cases_literal(root: Path, rel: str, cls: str) -> dict[str, dict]:
    """The CASES literal of a module, read as data: {case: {field of cls: value}} (positional arguments)."""
    tree = ast.parse((root / rel).read_text())
    fields, cases = None, None
    for node in tree.body:
        if isinstance(node, ast.ClassDef) and node.name == cls:
            fields = [s.target.id for s in node.body if isinstance(s, ast.AnnAssign)]
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == "CASES" for t in node.targets):
            cases = node.value
    if fields is None or not isinstance(cases, ast.Dict):
        raise SourceError(f"{rel}: no {cls} fields or CASES literal")
    out = {}
    for k, v in zip(cases.keys, cases.values):
        out[ast.literal_eval(k)] = dict(zip(fields, (ast.literal_eval(a) for a in v.args)))
    return out


def mc_cases(root: Path) -> dict[str, dict]:
    """kuls/char/mc.py's CASES, read as data: {case: {corner, temp_c, vdd, vddl_nominal, vddl_factor, runs}}."""
    return cases_literal(root, "kuls/char/mc.py", "McCase")


# ============================================================================================ targets

@dataclass
class Eval:
    t: dict
    rel: str
    value: float | None
    parts: list              # the figure's printed form ("now" / "measured")
    met: bool


def load_targets(root: Path) -> list[dict]:
    return yaml.safe_load((root / "docs" / "targets.yaml").read_text())["targets"]


def _same(found, want) -> bool:
    if isinstance(found, bool) or isinstance(want, bool):
        return found is want
    return found == want


def _scalar(v, src: str) -> list:
    """A JSON scalar as printed by json.dumps: numbers are checked, the rest compared whole."""
    if isinstance(v, (int, float)) and not isinstance(v, bool):
        return [N(v, src)]
    return [json.dumps(v)]


def evaluate(root: Path, t: dict) -> Eval:
    """One target measured the way docs/targets.yaml says, by this module's own reading."""
    rel = t["file"].format(cell=t["cell"])
    path = root / rel
    unit = t["unit"]
    if unit not in UNITS:
        raise SourceError(f"target {t['id']}: unit {unit!r} unknown to figcheck")
    if abs(t["scale"] - UNITS[unit]) > 1e-12 * UNITS[unit]:
        raise SourceError(f"target {t['id']}: scale {t['scale']} is not that of {unit} ({UNITS[unit]})")
    scale, digits = UNITS[unit], t["digits"]
    if not path.is_file():
        return Eval(t, rel, None, [f"not measured yet: {rel} missing (`{t['make']}`)"], False)
    unmet = []
    if t.get("reader", "json") == "lef_sites":
        text = path.read_text()
        w, _, site = lef_macro(text, t["cell"])
        if site is None:
            raise SourceError(f"{rel}: MACRO {t['cell']} has no SITE")
        sw, _ = lef_site(text, site)
        value = round(w / sw)
        if abs(value * sw - w) > 1e-6:
            raise SourceError(f"{rel}: width {w} is not a whole number of {sw} um sites")
        parts = [N(w / sw, f"{rel} SIZE / SITE {site} width", digits), f" {unit} (SIZE ", N(w, f"{rel} SIZE"),
                 f" um, site {site} ", N(sw, f"{rel} SITE {site}"), " um)"]
    else:
        data = read_json(path, t["schema"], t["cell"])
        value = dotted(data, t["key"])
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise SourceError(f"{rel}: {t['key']} is {value!r}, not a number")
        if value is None:
            parts = [Q(f"none: {t['when_null']}", "docs/targets.yaml when_null")]
        else:
            parts = [N(value / scale, f"{rel} {t['key']}", digits), f" {unit}"]
        notes = []
        for c in t.get("context", []):
            v = dotted(data, c["key"])
            if v is None:
                notes.append([Q(c["label"], "docs/targets.yaml context label"), " n/a"])
            elif c["scaled"]:
                notes.append([Q(c["label"], "docs/targets.yaml context label"), " ",
                              N(v / scale, f"{rel} {c['key']}", digits), f" {unit}"])
            else:
                notes.append([Q(c["label"], "docs/targets.yaml context label"), " ", *_scalar(v, f"{rel} {c['key']}")])
        if notes:
            parts.append(" (")
            for k, n in enumerate(notes):
                parts += ([", "] if k else []) + n
            parts.append(")")
        for k, want in t.get("require", {}).items():
            found = dotted(data, k)
            if not _same(found, want):
                unmet.append([Q(k, "docs/targets.yaml require"), " is ", *_scalar(found, f"{rel} {k}"),
                              ", needs ", *_scalar(want, f"docs/targets.yaml require {k}")])
        if unmet:
            parts.append("; not accepted: ")
            for k, u in enumerate(unmet):
                parts += (["; "] if k else []) + u
    ok = {"<=": lambda a, b: a <= b, ">=": lambda a, b: a >= b}[t["compare"]]
    met = value is not None and not unmet and ok(value, t["limit"])
    return Eval(t, rel, value, parts, met)


def limit_parts(t: dict) -> list:
    return [f"{t['compare']} ", N(t["limit"] / UNITS[t["unit"]], "docs/targets.yaml limit", t["digits"]),
            f" {t['unit']}"]


# ============================================================================================ the report

def bench_results(root: Path, results: Path, cell: str) -> dict[str, dict]:
    """The corners the report and the datasheet must show: every committed bench copy's corner; each read
    from build/results (what the writers read)."""
    out = {}
    for p in sorted((root / "reports" / "results").glob(f"bench_{cell}_*.json")):
        corner = p.stem.removeprefix(f"bench_{cell}_")
        out[corner] = results / p.name
    return out


def _bench(doc: Doc, path: Path, cell: str, corner: str, i: int) -> dict | None:
    try:
        b = read_json(path, "kuls.bench/1", cell)
    except SourceError as e:
        doc.fail(i, f"bench {corner}: {e} (run `make bench`)")
        return None
    if b.get("corner") != corner:
        doc.fail(i, f"{path.name} is of corner {b.get('corner')!r}")
        return None
    return b


def deck_duty(root: Path, b: dict) -> float | None:
    """Input duty (%) at the 50 % points of the PULSE source of the transient deck the bench ran."""
    deck = root / "build" / b["cell"] / "char" / f"bench_{b['netlist_kind']}_{b['corner']}" / "tran" / "deck.sp"
    if not deck.is_file():
        return None
    m = re.search(r"^VA\s+a\s+0\s+PULSE\(([^)]*)\)", deck.read_text(), re.M | re.I)
    if not m:
        return None
    v1, v2, td, tr, tf, pw, per = (float(x) for x in m.group(1).split())
    return (tr / 2 + pw + tf / 2) / per * 100


SIZE_HEADER = ["cell", "width µm", "height µm", "area µm²", "sites × rows"]


def _size_table(doc: Doc, root: Path, cell: str) -> None:
    """The size table of a report: the cell from its committed LEF, kit cells from the kit's LEF."""
    lef = root / "cells" / cell / f"{cell}.lef"
    kit = kit_lef()
    t = doc.table_with(SIZE_HEADER)
    if t:
        try:
            kit_text = kit.read_text()
            sw, sh = lef_site(kit_text, KIT_SITE)
        except (OSError, SourceError) as e:
            doc.fail(t.header_line, f"kit LEF {kit}: {e}")
            kit_text, sw, sh = "", None, None
        names = []
        for i, cells in t.rows:
            if not doc.row_cells(t, i, cells):
                continue
            name = cells[0].text
            names.append(name)
            src = f"cells/{cell}/{cell}.lef" if name == cell else f"kit LEF {KIT_LEF.name}"
            try:
                w, h, _ = lef_macro(lef.read_text() if name == cell else kit_text, name)
            except (OSError, SourceError) as e:
                doc.fail(i, f"size of {name}: {e}")
                continue
            doc.match(i, cells[1], [N(w, f"{src} SIZE width")], f"{name} width")
            doc.match(i, cells[2], [N(h, f"{src} SIZE height")], f"{name} height")
            doc.match(i, cells[3], [N(w * h, f"{src} SIZE width x height")], f"{name} area")
            if sw:
                doc.match(i, cells[4], [N(w / sw, f"{src} width / kit {KIT_SITE} width"), " × ",
                                        N(h / sh, f"{src} height / kit {KIT_SITE} height")], f"{name} sites × rows")
        if cell not in names:
            doc.fail(t.header_line, f"no size row for {cell}")


def check_row_report(root: Path, cell: str) -> Doc:
    """A row cell's report: size table, leakage table, ties line."""
    doc = Doc(root, f"reports/{cell}.md")
    if not doc.text:
        doc.finish()
        return doc
    _size_table(doc, root, cell)
    t = doc.table_with(["cell", "leakage nW", "from"])
    if t:
        names = []
        for i, cells in t.rows:
            if not doc.row_cells(t, i, cells):
                continue
            name = cells[0].text
            names.append(name)
            try:
                if name == cell:
                    lib = next(iter(sorted((root / "cells" / cell).glob(f"{cell}_*.lib"))), None)
                    if lib is None:
                        raise SourceError(f"no committed Liberty of {cell}")
                    L = read_liberty(lib, cell)
                    v, src = L.cell.num("cell_leakage_power") * L.leak / 1e-9, f"{lib.name} cell_leakage_power"
                    rel = f"`cells/{cell}/{lib.name}`"
                else:
                    g, unit = kit_liberty_cell(kit_lib(), name)
                    v, src, rel = g.num("cell_leakage_power") * unit / 1e-9, f"kit {KIT_LIB.name}", f"`{KIT_LIB.name}`"
            except (OSError, SourceError) as e:
                doc.fail(i, f"leakage of {name}: {e}")
                continue
            doc.match(i, cells[1], [N(v, src)], f"{name} leakage")
            doc.match(i, cells[2], [rel], f"{name} from")
        st = next((x for x in doc.tables() if [c.text for c in x.header] == SIZE_HEADER), None)
        size_names = [c[0].text for _, c in (st.rows if st else [])]
        if sorted(names) != sorted(size_names):
            doc.fail(t.header_line, f"leakage rows {names} are not the size table's cells {size_names}")
    doc.finish()
    return doc


def check_report(root: Path, results: Path, cell: str) -> Doc:
    doc = Doc(root, f"reports/{cell}.md")
    if not doc.text:
        doc.finish()
        return doc
    # ---- figures against targets
    tg = [t for t in load_targets(root) if t["cell"] == cell]
    t = doc.table("figure")
    if t and doc.header_is(t, ["figure", "now", "target", "met?", "from"]):
        by_fig = {x["figure"]: x for x in tg}
        seen = set()
        for i, cells in t.rows:
            if not doc.row_cells(t, i, cells):
                continue
            x = by_fig.get(cells[0].text)
            if x is None:
                doc.fail(i, f"row {cells[0].text!r} is no target of {cell} in docs/targets.yaml")
                continue
            seen.add(x["id"])
            try:
                ev = evaluate(root, x)
            except SourceError as e:
                doc.fail(i, f"target {x['id']}: {e}")
                continue
            doc.match(i, cells[0], [Q(x["figure"], "docs/targets.yaml figure")], f"{x['id']} figure")
            doc.match(i, cells[1], ev.parts, f"{x['id']} now")
            doc.match(i, cells[2], limit_parts(x), f"{x['id']} target")
            doc.match(i, cells[3], ["yes" if ev.met else "NO"], f"{x['id']} met?")
            doc.match(i, cells[4], [f"`{ev.rel}`"], f"{x['id']} from")
        for x in tg:
            if x["id"] not in seen:
                doc.fail(t.header_line, f"no row for target {x['id']} ({x['figure']})")
    vdds = sorted({r.get("figures.vdd_v", r.get("vdd_v")) for r in (x.get("require", {}) for x in tg)} - {None})
    for i in doc.find("Extracted netlist, the paper's bench"):
        if not vdds:      # no target of the cell states its supply: the line must not state one either
            doc.match(i, doc.line(i), ["Extracted netlist, the paper's bench (docs/targets.yaml)"],
                      "targets' supply", full=False)
            continue
        doc.match(i, doc.line(i), [" VDD ", N(vdds, "docs/targets.yaml require figures.vdd_v / vdd_v"),
                                   " V (docs/targets.yaml)"], "targets' supply", full=False)
    # ---- size
    _size_table(doc, root, cell)
    # ---- bench
    corners = bench_results(root, results, cell)
    t = doc.table("corner")
    benches = {}
    if t and doc.header_is(t, ["corner", "delay ns (rise / fall)", "E/transition fJ", "static nW", "EDP fJ·ns",
                               "duty", "converts"]):
        for i, cells in t.rows:
            if not doc.row_cells(t, i, cells):
                continue
            c = cells[0].text
            if c not in corners:
                doc.fail(i, f"corner {c!r} has no committed bench result reports/results/bench_{cell}_{c}.json")
                continue
            b = _bench(doc, corners[c], cell, c, i)
            if b is None:
                continue
            benches[c] = b
            f, src = b["figures"], f"build/results/bench_{cell}_{c}.json"
            if b.get("netlist_kind") != "pex":
                doc.fail(i, f"{src}: netlist_kind {b.get('netlist_kind')!r}; the report states the extracted netlist")
            doc.match(i, cells[1], [N(f["delay_s"] * 1e9, f"{src} delay_s"), " (",
                                    N(f["delay_rise_s"] * 1e9, f"{src} delay_rise_s"), " / ",
                                    N(f["delay_fall_s"] * 1e9, f"{src} delay_fall_s"), ")"], f"{c} delay")
            doc.match(i, cells[2], [N(f["energy_j"] * 1e15, f"{src} energy_j")], f"{c} energy")
            doc.match(i, cells[3], [N(f["static_w"] * 1e9, f"{src} static_w")], f"{c} static")
            doc.match(i, cells[4], [N(f["edp_js"] * 1e24, f"{src} edp_js")], f"{c} EDP")
            doc.match(i, cells[5], [N(f["duty"], f"{src} duty")], f"{c} duty")
            doc.match(i, cells[6], ["yes" if b["judge"]["pass"] else "NO"], f"{c} converts")
        printed = {cells[0].text for _, cells in t.rows if cells}
        for c in corners:
            if c not in printed:
                doc.fail(t.header_line, f"no bench row for corner {c}")
    for i in doc.find("## Bench"):
        doc.match(i, doc.line(i), _bench_heading(root, benches, full=True), "bench heading")
    # ---- Monte Carlo
    _mc_table(doc, root, cell)
    # ---- pin access
    t = doc.table("pin")
    if t and doc.header_is(t, ["pin", "points"]):
        src = f"build/results/pinaccess_{cell}.json"
        try:
            pa = read_json(results / f"pinaccess_{cell}.json", None, cell)["pins"]
        except (SourceError, KeyError) as e:
            doc.fail(t.header_line, f"{src}: {e} (run `make pinaccess`)")
            pa = None
        if pa is not None:
            printed = []
            for i, cells in t.rows:
                if not doc.row_cells(t, i, cells):
                    continue
                pin = cells[0].text
                printed.append(pin)
                if pin not in pa:
                    doc.fail(i, f"pin {pin} is not in {src}")
                    continue
                doc.match(i, cells[1], [N(pa[pin]["count"], f"{src} pins.{pin}.count")], f"pin {pin} points")
            if sorted(printed) != sorted(pa):
                doc.fail(t.header_line, f"pins printed {sorted(printed)}, {src} has {sorted(pa)}")
    doc.finish()
    return doc


def _bench_heading(root: Path, benches: dict, full: bool) -> list:
    """`(1 MHz, 50 %, 10 ns edges, 100 fF; VDD 1.2 V, VDDL 0.4 V, 27 °C)` of the report, or the datasheet's
    `(1 MHz, 10 ns edges, 100 fF, ...`: every corner's setup must give the same number."""
    srcs = "build/results/bench_*.json setup"
    s = [b["setup"] for b in benches.values()]
    duty = [deck_duty(root, b) for b in benches.values()]
    mhz = N([x["freq_hz"] / 1e6 for x in s], f"{srcs} freq_hz")
    edge = N([x["edge_s"] * 1e9 for x in s], f"{srcs} edge_s")
    load = N([x["cload_f"] * 1e15 for x in s], f"{srcs} cload_f")
    if full:
        return ["## Bench (", mhz, " MHz, ", N(duty, "the input PULSE of build/<cell>/char/bench_*/tran/deck.sp"),
                " %, ", edge, " ns edges, ", load, " fF; VDD ", N([x["vdd"] for x in s], f"{srcs} vdd"),
                " V, VDDL ", N([x["vddl"] for x in s], f"{srcs} vddl"), " V, ",
                N([x["temp_c"] for x in s], f"{srcs} temp_c"), " °C)"]
    return ["## Paper bench (", mhz, " MHz, ", edge, " ns edges, ", load, " fF, "]


def _mc_table(doc: Doc, root: Path, cell: str) -> None:
    t = doc.table("case")
    if not t or not doc.header_is(t, ["case", "samples (seeds)", "converted", "delay ns mean / sigma / min / max",
                                      "static nW median / p95 / max"]):
        return
    try:
        cases = mc_cases(root)
    except (OSError, SourceError) as e:
        doc.fail(t.header_line, str(e))
        return
    by_proc: dict[str, list[str]] = {}
    for k, c in cases.items():
        by_proc.setdefault(c["corner"].removesuffix("_mismatch"), []).append(k)
    shown = set()
    for i, cells in t.rows:
        if not doc.row_cells(t, i, cells):
            continue
        ks = by_proc.get(cells[0].text.split(",")[0], [])
        if len(ks) != 1:
            doc.fail(i, f"case {cells[0].text!r} names {len(ks)} cases of kuls/char/mc.py")
            continue
        k, c = ks[0], cases[ks[0]]
        shown.add(k)
        src = f"kuls/char/mc.py CASES[{k}]"
        parts = [c["corner"].removesuffix("_mismatch"), ", ", N(c["temp_c"], f"{src} temp_c"), " °C, VDD ",
                 N(c["vdd"], f"{src} vdd"), " V, VDDL ", N(c["vddl_nominal"], f"{src} vddl_nominal"), " V"]
        if c["vddl_factor"] != 1:
            parts += [" nominal (", N(c["vddl_nominal"] * c["vddl_factor"], f"{src} vddl_nominal x vddl_factor"),
                      " V applied)"]
        doc.match(i, cells[0], parts, f"Monte Carlo case {k}")
        rel = f"reports/results/mc_{cell}_{k}.json"
        path = root / rel
        if not path.is_file():
            doc.match(i, cells[1], [f"not run (`make mc MC_CASE={k}`)"], f"Monte Carlo {k}")
            for cl in cells[2:]:
                doc.match(i, cl, [""], f"Monte Carlo {k}")
            continue
        try:
            m = read_json(path, "kuls.mc/2", cell)
            if m.get("case") != k:
                raise SourceError(f"case {m.get('case')!r}, not {k!r}")
        except SourceError as e:
            doc.fail(i, f"{rel}: {e}")
            continue
        d, s = m["delay_s"] or {}, m["static_w"] or {}
        doc.match(i, cells[1], [N(m["runs"], f"{rel} runs"), " (", N(m["seed"], f"{rel} seed"), "..",
                                N(m["seed"] + m["runs"] - 1, f"{rel} seed + runs - 1"), ")"],
                  f"Monte Carlo {k} samples")
        doc.match(i, cells[2], [N(m["converted"], f"{rel} converted")], f"Monte Carlo {k} converted")

        def stats(dd, name, keys):
            parts = []
            for j, key in enumerate(keys):
                v = None if dd.get(key) is None else dd[key] * 1e9
                parts += ([" / "] if j else []) + [N(v, f"{rel} {name}.{key}")]
            return parts
        doc.match(i, cells[3], stats(d, "delay_s", ("mean", "sigma", "min", "max")), f"Monte Carlo {k} delay")
        doc.match(i, cells[4], stats(s, "static_w", ("median", "p95", "max")), f"Monte Carlo {k} static")
    for p in sorted((root / "reports" / "results").glob(f"mc_{cell}_*.json")):
        k = p.stem.removeprefix(f"mc_{cell}_")
        if k not in shown:
            doc.fail(t.header_line, f"no Monte Carlo row for committed {p.name}")


# ============================================================================================ the datasheet

GRIDS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}


def check_row_datasheet(root: Path, cell: str) -> Doc:
    """A row cell's datasheet (kuls.views.datasheet write_row_datasheet): item table and the kit-fill table."""
    doc = Doc(root, f"cells/{cell}/datasheet.md")
    if not doc.text:
        doc.finish()
        return doc
    name = next((re.search(r"`([^`]+\.lib)`", ln).group(1) for ln in doc.lines if ln.startswith("| Liberty | `")), None)
    lib_path = root / "cells" / cell / name if name else None
    lef = root / "cells" / cell / f"{cell}.lef"
    try:
        if lib_path is None or not lib_path.is_file():
            raise SourceError(f"the Liberty it names ({name}) is not a committed file of cells/{cell}")
        L = read_liberty(lib_path, cell)
        w, h, site = lef_macro(lef.read_text(), cell)
        sw, sh = lef_site(lef.read_text(), site)
        klass = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*CLASS\s+([^;]+?)\s*;", lef.read_text(), re.S | re.M)
    except (OSError, SourceError) as e:
        doc.fail(None, str(e))
        doc.unsourced = True
        doc.finish()
        return doc
    lsrc, lefsrc = lib_path.name, f"cells/{cell}/{cell}.lef"
    vmap = {a[0]: float(a[1]) for a in L.lib.attrs.get("voltage_map", [])}
    leak = {g.attr("related_pg_pin"): g.num("value") * L.leak / 1e-9 for g in L.cell.sub("leakage_power")}
    area = L.cell.num("area")

    def vm(k):
        return N(vmap.get(k) * L.volt if k in vmap else None, f"{lsrc} voltage_map {k}")
    t = doc.table("item")
    if t and doc.header_is(t, ["item", "value"]):
        rows = {cells[0].text: (i, cells[1]) for i, cells in t.rows if doc.row_cells(t, i, cells)}
        n = round(w / sw)
        want = {
            "size": [N(w, f"{lefsrc} SIZE width"), " x ", N(h, f"{lefsrc} SIZE height"), " um (",
                     N(w / sw, f"{lefsrc} SIZE width / SITE {site} width"), f" site{'' if n == 1 else 's'} of the "
                     f"double-height site {site} ", N(sw, f"{lefsrc} SITE {site} width"), " x ",
                     N(sh, f"{lefsrc} SITE {site} height"), " um)"],
            "area (Liberty)": [N(area, f"{lsrc} area"), " um2"],
            "LEF": [f"CLASS {klass.group(1) if klass else '?'}"],
            "Liberty": [f"`{lsrc}`: is_filler_cell {L.cell.attr('is_filler_cell')}, is_tap_cell "
                        f"{L.cell.attr('is_tap_cell')}, dont_use {L.cell.attr('dont_use')}, pg_pins VDD/VDDL/VSS"],
            "leakage (DC operating point of the extraction)": [
                "VDD ", N(leak.get("VDD"), f"{lsrc} leakage_power VDD"), " nW, VDDL ",
                N(leak.get("VDDL"), f"{lsrc} leakage_power VDDL"), " nW"],
        }
        opc = L.lib.sub("operating_conditions")
        if len(opc) == 1:
            want["conditions"] = [Q(opc[0].args[0], f"{lsrc} operating_conditions"), ": ", WILD, ", ",
                                  N(opc[0].num("temperature"), f"{lsrc} operating_conditions temperature"), " C, VDD ",
                                  vm("VDD"), " V, VDDL ", vm("VDDL"), " V"]
        for key, parts in want.items():
            if key not in rows:
                doc.fail(t.header_line, f"no {key} row")
                continue
            i, c = rows[key]
            doc.match(i, c, parts, key)
    t = doc.table_with(["cell", "size (um)", "area (um2)", "leakage (nW)"])
    if t:
        names = []
        for i, cells in t.rows:
            if not doc.row_cells(t, i, cells):
                continue
            n = cells[0].text
            names.append(n)
            try:
                if n == cell:
                    kw, kh, ka = w, h, area
                    kl, src = sum(leak.values()), lsrc
                else:
                    kw, kh, _ = lef_macro(kit_lef().read_text(), n)
                    g, unit = kit_liberty_cell(kit_lib(), n)
                    ka, kl, src = g.num("area"), g.num("cell_leakage_power") * unit / 1e-9, f"kit {KIT_LIB.name}"
            except (OSError, SourceError) as e:
                doc.fail(i, f"{n}: {e}")
                continue
            ssrc = lefsrc if n == cell else f"kit LEF {KIT_LEF.name}"
            doc.match(i, cells[1], [N(kw, f"{ssrc} SIZE width"), " x ", N(kh, f"{ssrc} SIZE height")], f"{n} size")
            doc.match(i, cells[2], [N(ka, f"{src} area")], f"{n} area")
            doc.match(i, cells[3], [N(kl, f"{src} leakage")], f"{n} leakage")
        if cell not in names or len(names) < 2:
            doc.fail(t.header_line, f"rows {names}: the cell and at least one kit fill")
    doc.finish()
    return doc


def check_datasheet(root: Path, results: Path, cell: str) -> Doc:
    doc = Doc(root, f"cells/{cell}/datasheet.md")
    if not doc.text:
        doc.finish()
        return doc
    libs = sorted((root / "cells" / cell).glob(f"{cell}_*.lib"))
    name = next((re.search(r"`([^`]+\.lib)`", ln).group(1) for ln in doc.lines if ln.startswith("| Liberty | `")), None)
    lib_path = root / "cells" / cell / name if name else (libs[0] if len(libs) == 1 else None)
    if lib_path is None or not lib_path.is_file():
        doc.fail(None, f"the Liberty it names ({name}) is not a committed file of cells/{cell}")
        doc.unsourced = True
        doc.finish()
        return doc
    try:
        L = read_liberty(lib_path, cell)
    except SourceError as e:
        doc.fail(None, f"{lib_path.name}: {e}")
        doc.unsourced = True
        doc.finish()
        return doc
    lsrc = lib_path.name
    vmap = {a[0]: float(a[1]) for a in L.lib.attrs.get("voltage_map", [])}
    pa, px = L.cell.one("pin", "A"), L.cell.one("pin", "X")
    ns, ff, fj, nw = L.time / 1e-9, L.cap / 1e-15, L.energy / 1e-15, L.leak / 1e-9

    def vm(k):
        return N(vmap.get(k) * L.volt if k in vmap else None, f"{lsrc} voltage_map {k}")
    m = re.search(r"_x(\d+)$", cell)
    drive = N(int(m.group(1)) if m else None, f"the cell name {cell}")
    for i in range(len(doc.lines)):
        ln = doc.lines[i]
        if "drive " in ln and not ln.startswith("|"):
            doc.match(i, doc.line(i), [" drive ", drive, ","], "drive", full=False)
        if "in the VDDL domain (" in ln:
            doc.match(i, doc.line(i), ["in the VDDL domain (", vm("VDDL"), " V) -> X in the VDD domain (", vm("VDD"),
                                       " V)"], "domains", full=False)
        if ln.startswith("## A -> X") or ln.startswith("| thresholds |"):
            def pct(name):      # a Liberty threshold, the same for both edges
                return N([L.lib.num(f"{name}_rise"), L.lib.num(f"{name}_fall")], f"{lsrc} {name}_rise/fall")
            th = ["delay ", pct("input_threshold_pct"), " % of VDDL (A) to ", pct("output_threshold_pct"),
                  " % of VDD (X); transitions "] if ln.startswith("|") else ["input transition "]
            slew = [pct("slew_lower_threshold_pct"), "-", pct("slew_upper_threshold_pct"), " %"]
            doc.match(i, doc.line(i), th + slew, "thresholds", full=False)
    # ---- item | value
    t = doc.table("item")
    rows = {}
    if t and doc.header_is(t, ["item", "value"]):
        for i, cells in t.rows:
            if doc.row_cells(t, i, cells):
                rows[cells[0].text] = (i, cells[1])
        lef = root / "cells" / cell / f"{cell}.lef"
        if "size" in rows:
            i, c = rows["size"]
            try:
                text = lef.read_text()
                w, h, site = lef_macro(text, cell)
                sw, sh = lef_site(text, site)
                src = f"cells/{cell}/{cell}.lef"
                doc.match(i, c, [N(w, f"{src} SIZE width"), " x ", N(h, f"{src} SIZE height"),
                                 f" um (double-height site {site} ", N(sw, f"{src} SITE {site} width"), " x ",
                                 N(sh, f"{src} SITE {site} height"), " um)"], "size")
            except (OSError, SourceError, TypeError) as e:
                doc.fail(i, f"size: cells/{cell}/{cell}.lef: {e}")
        elif (root / "cells" / cell / f"{cell}.lef").is_file():
            doc.fail(t.header_line, "no size row (the cell has a LEF)")
        if "area (Liberty)" in rows:
            i, c = rows["area (Liberty)"]
            doc.match(i, c, [N(L.cell.num("area"), f"{lsrc} area"), " um2"], "area")
        else:
            doc.fail(t.header_line, "no area row")
        if "conditions" in rows:
            i, c = rows["conditions"]
            opc = L.lib.sub("operating_conditions")
            if len(opc) != 1:
                doc.fail(i, f"{lsrc}: {len(opc)} operating_conditions")
            else:
                doc.match(i, c, [Q(opc[0].args[0], f"{lsrc} operating_conditions"), ": ", WILD, ", ",
                                 N(opc[0].num("temperature"), f"{lsrc} operating_conditions temperature"), " C, VDD ",
                                 vm("VDD"), " V, VDDL ", vm("VDDL"), " V"], "conditions")
        if "input capacitance A" in rows:
            i, c = rows["input capacitance A"]
            doc.match(i, c, ["rise ", N(pa.num("rise_capacitance") * ff, f"{lsrc} pin A rise_capacitance"),
                             " fF, fall ", N(pa.num("fall_capacitance") * ff, f"{lsrc} pin A fall_capacitance"), " fF"],
                      "input capacitance")
        else:
            doc.fail(t.header_line, "no input capacitance row")
        if "characterised range" in rows:
            i, c = rows["characterised range"]
            doc.match(i, c, ["input transition ", N(pa.num("max_transition") * ns, f"{lsrc} pin A max_transition"),
                             " ns max, load ", N(px.num("max_capacitance") * ff, f"{lsrc} pin X max_capacitance"),
                             " fF max"],
                      "characterised range")
    # ---- circuit
    cdl = root / "cells" / cell / f"{cell}.cdl"
    t = next((x for x in doc.tables() if x.header[0].text == "device"), None)
    if cdl.is_file():
        if t is None:
            doc.fail(None, f"no circuit table (the cell has {cdl.name})")
        elif doc.header_is(t, ["device", "type", "drain", "gate", "source", "bulk", "W / L (um)", "fingers",
                               "added because"]):
            try:
                devs = {d["name"][1:]: d for d in read_cdl(cdl, cell)}
                why = added_reasons(root, cell)
            except (SourceError, KeyError, ValueError) as e:
                doc.fail(t.header_line, f"{cdl.name}: {e}")
                devs, why = {}, {}
            printed = []
            for i, cells in t.rows:
                if not doc.row_cells(t, i, cells):
                    continue
                dn = cells[0].text
                printed.append(dn)
                d = devs.get(dn)
                if d is None:
                    doc.fail(i, f"device {dn} is not M{dn} of {cdl.name}")
                    continue
                kind = "pmos" if "pmos" in d["model"] else "nmos" if "nmos" in d["model"] else d["model"]
                for k, col in (("type", 1), ("d", 2), ("g", 3), ("s", 4), ("b", 5)):
                    doc.match(i, cells[col], [kind if k == "type" else d[k]], f"{dn} {t.header[col].text}")
                doc.match(i, cells[6], [N(d["w"], f"{cdl.name} M{dn} w"), " / ", N(d["l"], f"{cdl.name} M{dn} l")],
                          f"{dn} W / L")
                doc.match(i, cells[7], [N(d["ng"], f"{cdl.name} M{dn} ng")], f"{dn} fingers")
                doc.match(i, cells[8], [Q(why[dn], "ADDED of kuls/circuits")] if dn in why else [""],
                          f"{dn} added because")
            if sorted(printed) != sorted(devs):
                doc.fail(t.header_line, f"devices printed {sorted(printed)}, {cdl.name} has {sorted(devs)}")
    # ---- NLDM and energy grids
    arcs = [g for g in px.sub("timing") if g.attrs.get("related_pin") == ["A"]]
    ips = {g.attr("related_pg_pin"): g for g in px.sub("internal_power")}
    want = {"delay": ns, "transition": ns, **{f"{pg} energy": fj for pg in ips}}
    grids = {x.header[0].text.split(" (")[0]: x for x in doc.tables() if ", rise / fall" in x.header[0].text}
    for title, scale in want.items():
        t = grids.get(title)
        if t is None:
            doc.fail(None, f"no {title} table (the Liberty has it)")
            continue
        if title in GRIDS:
            if len(arcs) != 1:
                doc.fail(t.header_line, f"{lsrc}: {len(arcs)} timing arcs A -> X")
                continue
            kinds = [arcs[0].one(k) for k in GRIDS[title]]
            unit = "ns"
        else:
            ip = ips[title.split()[0]]
            kinds = [ip.one("rise_power"), ip.one("fall_power")]
            unit = "fJ"
        try:
            tabs = [L.table(g) for g in kinds]
        except SourceError as e:
            doc.fail(t.header_line, f"{lsrc}: {e}")
            continue
        _grid(doc, t, title, unit, tabs, ns, ff, scale, f"{lsrc} {'/'.join(g.name for g in kinds)}")
    for title in grids:
        if title not in want:
            doc.fail(grids[title].header_line, f"table {title!r}: no such table in {lsrc}")
    # ---- leakage
    t = next((x for x in doc.tables() if x.header[0].text == "state"), None)
    leak = {}
    for g in L.cell.sub("leakage_power"):
        leak[(g.attr("when"), g.attr("related_pg_pin"))] = g.num("value")
    if t is None:
        if leak:
            doc.fail(None, "no leakage table (the Liberty has leakage_power)")
    else:
        pgs = [c.text for c in t.header[1:]]
        shown = set()
        for i, cells in t.rows:
            if not doc.row_cells(t, i, cells):
                continue
            for pg, c in zip(pgs, cells[1:]):
                key = (cells[0].text, pg)
                shown.add(key)
                doc.match(i, c, [N(leak[key] * nw if key in leak else None,
                                   f"{lsrc} leakage_power when {key[0]} {pg}")], f"leakage {key[0]} {pg}")
        for key in leak:
            if key not in shown:
                doc.fail(t.header_line, f"leakage when {key[0]} on {key[1]} not printed")
        for i in doc.find("## Leakage"):
            doc.match(i, doc.line(i), ["## Leakage (DC operating point, nW)"], "leakage heading")
    # ---- bench
    corners = bench_results(root, results, cell)
    t = next((x for x in doc.tables() if x.header[0].text == "corner"), None)
    benches = {}
    if t is None:
        if corners:
            doc.fail(None, "no bench table (committed bench results exist)")
    elif doc.header_is(t, ["corner", "delay (ns)", "rise / fall (ns)", "energy/transition (fJ)", "static (nW)",
                           "EDP (fJ*ns)", "duty", "judge"]):
        for i, cells in t.rows:
            if not doc.row_cells(t, i, cells):
                continue
            c = cells[0].text.split(" (")[0]
            if c not in corners:
                doc.fail(i, f"corner {c!r} has no committed bench result")
                continue
            b = _bench(doc, corners[c], cell, c, i)
            if b is None:
                continue
            benches[c] = b
            f, src = b["figures"], f"build/results/bench_{cell}_{c}.json"

            def g(k, s):
                return None if f.get(k) is None else f[k] * s
            doc.match(i, cells[0], [f"{c} ({b.get('netlist_kind')})"], f"{c} corner")
            doc.match(i, cells[1], [N(g("delay_s", 1e9), f"{src} delay_s")], f"{c} delay")
            doc.match(i, cells[2], [N(g("delay_rise_s", 1e9), f"{src} delay_rise_s"), " / ",
                                    N(g("delay_fall_s", 1e9), f"{src} delay_fall_s")], f"{c} rise / fall")
            doc.match(i, cells[3], [N(g("energy_j", 1e15), f"{src} energy_j")], f"{c} energy")
            doc.match(i, cells[4], [N(g("static_w", 1e9), f"{src} static_w")], f"{c} static")
            doc.match(i, cells[5], [N(g("edp_js", 1e24), f"{src} edp_js")], f"{c} EDP")
            doc.match(i, cells[6], [N(f.get("duty"), f"{src} duty")], f"{c} duty")
            doc.match(i, cells[7], ["pass" if b.get("judge", {}).get("pass") else "FAIL"], f"{c} judge")
        for c in corners:
            if c not in benches:
                doc.fail(t.header_line, f"no bench row for corner {c}")
    for i in doc.find("## Paper bench"):
        if benches:
            doc.match(i, doc.line(i), _bench_heading(root, benches, full=False), "bench heading", full=False)
    loads = [b["setup"]["cload_f"] * 1e15 for b in benches.values()]
    for i in range(len(doc.lines)):
        if "includes the " in doc.lines[i] and " fF load" in doc.lines[i]:
            doc.match(i, doc.line(i), ["includes the ", N(loads, "build/results/bench_*.json setup cload_f"),
                                       " fF load"], "bench load", full=False)
    doc.finish()
    return doc


def _grid(doc: Doc, t: Table, title: str, unit: str, tabs, ns: float, ff: float, scale: float, src: str) -> None:
    """Rows: index_1 (input transition, ns); columns: index_2 (load, fF); cells `rise / fall`."""
    (r1, r2, rr), (f1, f2, rf) = tabs
    hdr = t.header
    doc.match(t.header_line, hdr[0], [f"{title} ({unit}), rise / fall"], f"{title} title")
    if len(hdr) - 1 != len(r2):
        doc.fail(t.header_line, f"{title}: {len(hdr) - 1} load columns, the Liberty has {len(r2)}")
        return
    for j, c in enumerate(hdr[1:]):
        doc.match(t.header_line, c, [N([r2[j] * ff, f2[j] * ff], f"{src} index_2"), " fF"], f"{title} load {j + 1}")
    if len(t.rows) != len(r1):
        doc.fail(t.header_line, f"{title}: {len(t.rows)} rows, the Liberty has {len(r1)} input transitions")
    for k, (i, cells) in enumerate(t.rows[:len(r1)]):
        if not doc.row_cells(t, i, cells):
            continue
        doc.match(i, cells[0], [N([r1[k] * ns, f1[k] * ns], f"{src} index_1"), " ns"], f"{title} row {k + 1}")
        for j, c in enumerate(cells[1:]):
            doc.match(i, c, [N(rr[k][j] * scale, f"{src} rise [{k}][{j}]"), " / ",
                             N(rf[k][j] * scale, f"{src} fall [{k}][{j}]")], f"{title} [{k}][{j}]")


# ============================================================================================ the pending list

@dataclass
class Owed:
    """A catalogue item or target and what this reader finds about it."""
    id: str
    kind: str
    item: list               # pattern of the row's `item`
    target: list
    issue: int
    missing: str | None      # None: built/met as far as this reader sees; else why it must be pending
    measured: list | None = None     # figures: the pattern of `measured`
    value: object = None
    source: str | None = None
    key: str | None = None


def _liberty_name(cell: str, k: dict, vddl: float) -> str:
    """docs/naming.md: <cell>_<corner>_<VDD>V_<VDDL>V_<temp>C.lib (p for the decimal point, m for minus)."""
    def v(x):
        return f"{x:.2f}".replace(".", "p")
    t = k["temp_c"]
    return f"{cell}_{k['id']}_{v(k['vdd_v'])}V_{v(vddl)}V_{'m' if t < 0 else ''}{abs(t):g}C.lib"


def _view_missing(root: Path, cell: str, fam: dict, v: dict) -> str | None:
    rel = v["file"].format(cell=cell)
    path = root / rel
    if not path.is_file():
        return f"{rel} missing"
    text = path.read_text(errors="replace")
    c = re.escape(cell)
    ok = {
        "subckt": lambda: re.search(rf"^\.subckt\s+{c}(\s|$)", text, re.I | re.M),
        "hdl21_source": lambda: (re.search(rf"^CELL\s*=\s*['\"]{c}['\"]", text, re.M)
                                 and re.search(r"^def module\(", text, re.M)),
        "stick_diagram": lambda: re.search(r"^STICK\b[^=\n]*=", text, re.M),
        "lef_macro": lambda: re.search(rf"^MACRO {c}\s*$.*?^\s*SIZE\s.*?^END {c}\s*$", text, re.M | re.S),
        "verilog_specify": lambda: (
            re.search(rf"^\s*module\s+{c}\b.*?^\s*specify\b.*?^\s*endspecify.*?^\s*endmodule", text, re.M | re.S)
            and all(re.search(rf"\(\s*{a}\s*[=*]>\s*{b}\s*\)", text) for a, b in fam["arcs"])),
        "datasheet_title": lambda: text.splitlines()[:1] == [f"# {cell}"],
    }.get(v["check"])
    if ok is None:
        return f"check {v['check']} unknown to figcheck"
    return None if ok() else f"{rel} lacks what docs/catalogue.yaml says it declares"


def _liberty_missing(root: Path, cell: str, k: dict) -> str | None:
    for vddl in k["vddl_v"]:
        rel = f"cells/{cell}/{_liberty_name(cell, k, vddl)}"
        p = root / rel
        if not p.is_file():
            return f"{rel} missing"
        text = p.read_text(errors="replace")

        def num(attr):
            m = re.search(rf"^\s*{attr}\s*:\s*([-\d.eE+]+)\s*;", text, re.M)
            return float(m.group(1)) if m else None
        vm = re.search(r"voltage_map\s*\(\s*VDDL\s*,\s*([-\d.eE+]+)\s*\)", text)
        if not (re.search(rf"^\s*library\s*\(\s*{re.escape(p.stem)}\s*\)", text, re.M)
                and re.search(rf"^\s*cell\s*\(\s*{re.escape(cell)}\s*\)", text, re.M)
                and num("nom_voltage") == k["vdd_v"] and num("nom_temperature") == k["temp_c"]
                and vm and float(vm.group(1)) == vddl):
            return f"{rel} is not that corner's library"
    return None


def _strip_comments(text: str, kind: str) -> str:
    if kind == "v":
        return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    return "\n".join(ln.split("#", 1)[0] for ln in text.splitlines())


def owed(root: Path) -> list[Owed]:
    """Every catalogue item and target, each with what this reader finds about it."""
    cat = yaml.safe_load((root / "docs" / "catalogue.yaml").read_text())
    tests = [p.read_text(errors="replace") for p in sorted(root.glob(cat["damage_tests"]))]
    b = cat["block"]
    blk = [_strip_comments((root / b["verilog"]).read_text(), "v") if (root / b["verilog"]).is_file() else "",
           _strip_comments((root / b["config"]).read_text(), "mk") if (root / b["config"]).is_file() else ""]
    out = []
    for t in load_targets(root):
        try:
            ev = evaluate(root, t)
        except SourceError as e:
            out.append(Owed(f"figure/{t['cell']}/{t['id']}", "figure", [], [], t["issue"], f"unreadable: {e}"))
            continue
        out.append(Owed(f"figure/{t['cell']}/{t['id']}", "figure",
                        [f"{t['cell']}: ", Q(t["figure"], "docs/targets.yaml figure")], limit_parts(t), t["issue"],
                        None if ev.met else "not met", ev.parts, ev.value, ev.rel, t.get("key", t.get("reader"))))
    for c in cat["cells"]:
        cell, fam = c["name"], cat["families"][c["family"]]
        for v in cat["views"]:
            built = f"{v['file'].format(cell=cell)} {v['built'].format(cell=cell)}"
            out.append(Owed(f"view/{cell}/{v['id']}", "view", [f"{cell}: ", Q(v["what"], "docs/catalogue.yaml views")],
                            [Q(built, "docs/catalogue.yaml views")], v.get("issue", c["issue"]),
                            _view_missing(root, cell, fam, v)))
        for k in cat["corners"]:
            names = ", ".join(f"cells/{cell}/{_liberty_name(cell, k, x)}" for x in k["vddl_v"])
            src = f"docs/catalogue.yaml corners {k['id']}"
            out.append(Owed(f"liberty/{cell}/{k['id']}", "liberty",
                            [f"{cell}: Liberty {k['id']} ({k['process']}, VDD ", N(k["vdd_v"], f"{src} vdd_v"), " V, ",
                             N(k["temp_c"], f"{src} temp_c"), " C)"],
                            [f"{names} declares cell ({cell}) at that corner"], k.get("issue", c["issue"]),
                            _liberty_missing(root, cell, k)))
        for d in fam["damages"]:
            kind = dict(cat["damages"][d])
            if d in fam.get("damage_keys", {}):     # the family's own keys for the kind
                kind["keys"] = list(fam["damage_keys"][d])
            why = None
            for rel in (f"cells/{cell}/sticks.py", f"cells/{cell}/{cell}.cdl"):
                if why is None and not (root / rel).is_file():
                    why = f"no layout to damage ({rel} missing)"
            names = [kind["function"], *kind["keys"]]
            if why is None and not any(cell in x and any(n in x for n in names) for x in tests):
                why = f"no {cat['damage_tests']} names {cell} and {'/'.join(names)}"
            out.append(Owed(f"damage/{cell}/{d}", "damage",
                            [f"{cell}: damaged copy, ", Q(kind["what"], "docs/catalogue.yaml damages")],
                            [f"kuls/layout/damage.py {'/'.join(kind['keys'])} applies to {cell} and a test uses it"],
                            c["issue"], why))
        placed = {w for ln in blk[1].splitlines()
                  for m in [re.match(r"\s*(?:export\s+)?(\w+)\s*[:?+]?=(.*)$", ln)]
                  if m and m.group(1) in b["placement_variables"] for w in m.group(2).split()}
        used = re.search(rf"^\s*{re.escape(cell)}\s+(#\s*\(.*?\)\s*)?\w+\s*\(", blk[0], re.M | re.S) or cell in placed
        out.append(Owed(f"block/{cell}/{b['name']}", "block", [f"{cell}: used in block {b['name']}"],
                        [f"{b['verilog']} instantiates it or {b['config']} places it"], c["issue"],
                        None if used else f"{b['verilog']} does not instantiate {cell} and {b['config']} does not "
                        f"place it ({', '.join(b['placement_variables'])})"))
    return out


# reasons the catalogue gives in `measured` that carry a number, and the catalogue value each number is
REASON_NUMBERS = [
    (re.compile(rf"nom_voltage is not ({NUM})"), "vdd_v"),
    (re.compile(rf"nom_temperature is not ({NUM})"), "temp_c"),
    (re.compile(rf"voltage_map \(VDDL, ({NUM})\)"), "vddl_v"),
]


def check_pending(root: Path) -> Doc:
    rel = "docs/pending.yaml"
    doc = Doc(root, rel)
    if not doc.text:
        doc.finish()
        return doc
    node = yaml.compose(doc.text)
    try:
        items = {o.id: o for o in owed(root)}
        cat = yaml.safe_load((root / "docs" / "catalogue.yaml").read_text())
    except (OSError, SourceError, KeyError, yaml.YAMLError) as e:
        doc.fail(None, f"the catalogue or targets cannot be read: {e}")
        doc.unsourced = True
        doc.finish()
        return doc
    corners = {k["id"]: k for k in cat["corners"]}
    rows = node.value if node is not None and isinstance(node, yaml.SequenceNode) else []
    if node is not None and not isinstance(node, yaml.SequenceNode):
        doc.fail(None, "not a list of rows")
    ids = []
    for r in rows:
        fields = {k.value: v for k, v in r.value}
        line = r.start_mark.line
        rid = fields.get("id").value if "id" in fields else None
        o = items.get(rid)
        if o is None:
            doc.fail(line, f"row {rid!r} names no catalogue item or target")
            continue
        if rid in ids:
            doc.fail(line, f"row {rid} appears twice")
        ids.append(rid)
        if o.missing is None:
            doc.fail(line, f"row {rid}: built/met as far as figcheck reads its sources")
        want = {"id": [Q(rid, "the catalogue item / target id")], "kind": [o.kind], "item": o.item, "target": o.target,
                "issue": [N(o.issue, "docs/catalogue.yaml / docs/targets.yaml issue")]}
        if o.kind == "figure":
            want.update(measured=o.measured, source=[Q(o.source, "docs/targets.yaml file")],
                        key=[Q(o.key, "docs/targets.yaml key / reader")],
                        value=["null"] if o.value is None else [N(o.value, f"{o.source} {o.key}")])
        for name, parts in want.items():
            if name not in fields:
                doc.fail(line, f"row {rid} lacks {name}")
                continue
            _yaml_field(doc, fields[name], parts, f"{rid} {name}")
        if o.kind != "figure" and "measured" in fields:
            m = fields["measured"]
            if not m.value.startswith("not built: "):
                doc.fail(m.start_mark.line, f"{rid} measured: {m.value[:60]!r} does not say what is not built")
            k = corners.get(rid.split("/")[-1]) if o.kind == "liberty" else None
            for rx, key in REASON_NUMBERS:
                for mm in rx.finditer(m.value):
                    # the number a reason quotes is the corner's (for VDDL: one of its points)
                    vals = (k[key] if isinstance(k[key], list) else [k[key]]) if k else []
                    near = min(vals, key=lambda v: abs(v - parse_number(mm.group(1))[0])) if vals else None
                    _yaml_claim(doc, m, mm.start(1), mm.end(1), N(near, f"docs/catalogue.yaml corners {key}"),
                                f"{rid} measured")
        for name in fields:
            if name not in want and name != "measured":
                doc.fail(line, f"row {rid}: field {name} is not a pending row's")
    for o in items.values():
        if o.missing and o.id not in ids:
            doc.fail(None, f"no row for {o.id}: {o.missing}")
    owed_n = sum(1 for o in items.values() if o.missing)
    if len(ids) < owed_n:
        doc.fail(None, f"holds {len(ids)} row(s); the catalogue and results owe at least {owed_n}")
    doc.finish()
    return doc


def _yaml_field(doc: Doc, node, parts, what: str) -> None:
    """A scalar field against its pattern; the numbers of its text claimed where they stand in the file."""
    if not isinstance(node, yaml.ScalarNode):
        doc.fail(node.start_mark.line, f"{what}: not a scalar")
        return
    rx = _regex(parts)
    m = rx.fullmatch(node.value)
    if not m:
        doc.fail(node.start_mark.line, f"{what}: {node.value!r} is not {show(parts)!r}")
        return
    g = 0
    for p in parts:
        if isinstance(p, (N, Q)):
            g += 1
            if isinstance(p, N):
                doc._number(node.start_mark.line, m.group(g), p, what)
                _yaml_claim(doc, node, m.start(g), m.end(g), None, what)
            else:
                _yaml_claim(doc, node, m.start(g), m.end(g), None, what)


def _yaml_claim(doc: Doc, node, s: int, e: int, check: N | None, what: str) -> None:
    """Mark the numbers of node.value[s:e] as claimed where they stand in the file (a folded scalar's text is
    matched by its numbers, in order)."""
    raw = doc.text[node.start_mark.index:node.end_mark.index]
    val_nums = [x for x in numbers(node.value) if s <= x[0] and x[1] <= e]
    all_val = numbers(node.value)
    raw_nums = []
    for ln_off, ln in _raw_lines(doc.text, node.start_mark.index, node.end_mark.index):
        raw_nums += [(ln_off[0], ln_off[1] + a, ln_off[1] + b) for a, b in numbers(ln)]
    if len(raw_nums) != len(all_val):
        doc.fail(node.start_mark.line, f"{what}: the numbers of {raw.strip()[:60]!r} cannot be located")
        return
    for (vs, ve), (li, rs, re_) in zip(all_val, raw_nums):
        if (vs, ve) in val_nums:
            doc.covered[li].append((rs, re_))
    if check is not None:
        for vs, ve in val_nums:
            doc._number(node.start_mark.line, node.value[vs:ve], check, what)


def _raw_lines(text: str, a: int, b: int):
    """(line index, column of the start) and the text of each line piece of text[a:b]."""
    line = text.count("\n", 0, a)
    col = a - (text.rfind("\n", 0, a) + 1)
    for k, piece in enumerate(text[a:b].split("\n")):
        yield (line + k, col if k == 0 else 0), piece


# ============================================================================================ the sizing report

def check_sizing(root: Path, cell: str) -> Doc:
    """reports/sizing_<cell>.md against the committed summary reports/results/sizing_<cell>.json and, where they
    say the same, the search space cells/<cell>/search.yaml."""
    doc = Doc(root, f"reports/sizing_{cell}.md")
    rel = f"reports/results/sizing_{cell}.json"
    try:
        sm = read_json(root / rel, "kuls.sizing-summary/1", cell)
        space = yaml.safe_load((root / sm["space"]).read_text())
    except (OSError, SourceError, KeyError, yaml.YAMLError) as e:
        doc.fail(None, f"{rel}: {e} (`make sizing`, or `python -m kuls.char.sizing --from-json`)")
        doc.unsourced = True
        doc.finish()
        return doc
    ysrc = sm["space"]
    c, fp = sm["counts"], sm["figure_point"]
    para = next((i for i, ln in enumerate(doc.lines) if ln.startswith("Generated by `make sizing`")), None)
    if para is None:
        doc.fail(None, "no paragraph stating the search")
    else:
        ln = doc.line(para)
        for parts, what in (
                (["seed ", N([sm["seed"], space["seed"]], f"{rel} seed, {ysrc} seed"), ", ",
                  N([c["random"], space["random"]], f"{rel} counts.random, {ysrc} random"), " random candidates + ",
                  N([c["refine"], space["refine"]["rounds"] * space["refine"]["per_round"]],
                    f"{rel} counts.refine, {ysrc} refine rounds x per_round"), " refinement neighbours (",
                  N(c["evaluated"], f"{rel} counts.evaluated"), " distinct evaluated), ",
                  N(c["screen_pass"], f"{rel} counts.screen_pass"), " passed every screen point; the ",
                  N([c["finalists"], len(sm["finalists"])], f"{rel} counts.finalists"),
                  " best bisected for their lowest VDDL (",
                  N(sm["vmin_resolution_v"] * 1e3, f"{rel} vmin_resolution_v"), " mV)"], "search counts"),
                (["static holds at ", Q(fp["corner"], f"{rel} figure_point.corner"), ", VDDL ",
                  N(fp["vddl_v"], f"{rel} figure_point.vddl_v"), " V."], "static point"),
                (["Each internal node carries ",
                  N([sm["allowance_ff"], space["allowance_ff"]], f"{rel}, {ysrc} allowance_ff"), " fF"],
                 "wiring allowance")):
            doc.match(para, ln, parts, what, full=False)
    # the finalists' spot check (kuls.char.vmin's step) and the check points above the screen, when the search had them
    spot = next((i for i, ln in enumerate(doc.lines) if ln.startswith("Each finalist's lowest VDDL is also run")), None)
    if sm.get("vmin_spot_v") is None:
        if spot is not None:
            doc.fail(spot, f"a spot-check line, but {rel} has no vmin_spot_v")
    elif spot is None:
        doc.fail(None, f"no line stating the finalists' spot check ({rel} vmin_spot_v)")
    else:
        consts = py_constants(root / "kuls" / "char" / "vmin.py")     # read as text: figcheck imports no writer
        doc.match(spot, doc.line(spot), [
            "Each finalist's lowest VDDL is also run every ",
            N([sm["vmin_spot_v"] * 1e3, consts["SPOT_STEP_V"] * 1e3], f"{rel} vmin_spot_v, kuls/char/vmin.py SPOT_STEP_V"),
            " mV above its bisection point up to ", N(consts["HI_V"], "kuls/char/vmin.py HI_V"), " V", WILD],
            "spot check")
    chk = next((i for i, ln in enumerate(doc.lines) if ln.startswith("Check points above the screen")), None)
    checks = sm.get("check") or {}
    if not checks:
        if chk is not None:
            doc.fail(chk, f"a check-point line, but {rel} has no check points")
    elif chk is None:
        doc.fail(None, f"no line of check points ({rel} check)")
    else:
        parts = ["Check points above the screen, judged the same way (a candidate must convert there too): "]
        for k, (case, vs) in enumerate(checks.items()):
            parts += (["; "] if k else []) + [Q(case, f"{rel} check"), " "]
            for j, v in enumerate(vs):
                parts += ([", "] if j else []) + [N([v, (space.get("check") or {}).get(case, [None] * len(vs))[j]],
                                                    f"{rel}, {ysrc} check.{case}")]
            parts += [" V"]
        parts += ["."]
        doc.match(chk, doc.line(chk), parts, "check points")
        if list(checks) != list(space.get("check") or {}):
            doc.fail(chk, f"check cases {list(checks)} of {rel} are not those of {ysrc}")
    scr = next((i for i, ln in enumerate(doc.lines) if ln.startswith("Screen points (nominal VDDL): ")), None)
    if scr is None:
        doc.fail(None, "no line of screen points")
    else:
        parts = ["Screen points (nominal VDDL): "]
        for k, (case, v) in enumerate(sm["screen"].items()):
            parts += ([", "] if k else []) + [Q(case, f"{rel} screen"), " ",
                                              N([v, space["screen"].get(case)], f"{rel}, {ysrc} screen.{case}"), " V"]
        parts += ["; duty must lie within ", N(sm["duty_center"], f"{rel} duty_center"), " +- ",
                  N([sm["duty_slack"], space["duty_slack"]], f"{rel}, {ysrc} duty_slack"), WILD,
                  "(the bench's gate is ",
                  N(sm["duty_gate"][0], f"{rel} duty_gate"), "..", N(sm["duty_gate"][1], f"{rel} duty_gate"), ")."]
        doc.match(scr, doc.line(scr), parts, "screen points")
        if list(sm["screen"]) != list(space["screen"]):
            doc.fail(scr, f"screen cases {list(sm['screen'])} of {rel} are not {list(space['screen'])} of {ysrc}")
    t = doc.table("rank")
    if t is None:
        doc.finish()
        return doc
    tag = [N(fp["vddl_v"], f"{rel} figure_point.vddl_v"), f" V {fp['corner'].removeprefix('mos_')})"]
    head = [["rank"], ["id"], ["cost"]] + [["lowest VDDL ", Q(k, f"{rel} screen"), " V"] for k in sm["screen"]] + \
        [["delay ns (", *tag], ["energy fJ"], ["static nW (", *tag], ["PMOS row um"], ["sizes W/L (ng), um"]]
    if len(t.header) != len(head):
        doc.fail(t.header_line, f"{len(t.header)} columns, expected {len(head)}")
        doc.finish()
        return doc
    for cl, parts in zip(t.header, head):
        doc.match(t.header_line, cl, parts, "sizing table header")
    if len(t.rows) != len(sm["finalists"]):
        doc.fail(t.header_line, f"{len(t.rows)} rows, {rel} lists {len(sm['finalists'])} finalists")
    start = space.get("start") or {}
    for (i, cells), r in zip(t.rows, sm["finalists"]):
        if not doc.row_cells(t, i, cells):
            continue
        src = f"{rel} c{r['id']:04d}"

        def n(v, key, scale=1.0):
            return N(None if v is None else v * scale, f"{src} {key}")
        row = [[n(r["rank"], "rank")], [f"c{r['id']:04d}"], [n(r["cost"], "cost")]]
        row += [[n(r["vmin"][k], f"vmin.{k}")] for k in sm["screen"]]
        row += [[n(r["delay_s"], "delay_s", 1e9)], [n(r["energy_j"], "energy_j", 1e15)],
                [n(r["static_w_tt_0p4"], "static_w_tt_0p4", 1e9)], [n(r["pmos_row_um"], "pmos_row_um")]]
        sizes = []
        for k, (dev, (w, l, ng)) in enumerate(r["sizes"].items()):
            ws, ls = ([w, start[dev][0]], [l, start[dev][1]]) if r["stage"] == "start" and dev in start else (w, l)
            also = f", {ysrc} start" if r["stage"] == "start" else ""
            sizes += ([", "] if k else []) + [f"{dev} ", N(ws, f"{src} sizes.{dev} w{also}"), "/",
                                             N(ls, f"{src} sizes.{dev} l{also}")]
            sizes += [" (", N(ng, f"{src} sizes.{dev} ng"), ")"] if ng > 1 else []
        row.append(sizes)
        for cl, parts in zip(cells, row):
            doc.match(i, cl, parts, f"c{r['id']:04d}")
    if not any(r["stage"] == "start" for r in sm["finalists"]) and start:
        doc.fail(t.header_line, f"{rel}: the start candidate (c0000) is not listed")
    doc.finish()
    return doc


# ============================================================================================ the comparison report

COMPARE_HEADER = ["cell", "delay ns (rise / fall)", "E/transition fJ", "static nW", "EDP fJ·ns", "duty", "converts"]


def _sections(doc: Doc) -> list[tuple[int, int]]:
    """(first, end) line ranges of the document's `## ` sections."""
    heads = doc.find("## ") + [len(doc.lines)]
    return list(zip(heads[:-1], heads[1:]))


def check_compare(root: Path) -> Doc:
    """reports/compare.md against reports/results/compare.json (schema kuls.compare/1), the committed vmin files
    it names (reports/results/vmin_<cell>.json, kuls.vmin/2), the vmin cases of kuls/char/vmin.py (read as data)
    and the reference file whose lines it quotes. Each EDP is checked against delay x energy and each ratio against
    the first cell's EDP over the reference cell's, as well as against the values the result file holds."""
    doc = Doc(root, "reports/compare.md")
    rel = "reports/results/compare.json"
    if not doc.text:
        doc.finish()
        return doc
    try:
        d = read_json(root / rel, "kuls.compare/1")
        cell, ref, pts, s = d["cell"], d["reference"], d["points"], d["setup"]
        cols, vc, vm, pq = d["vmin_columns"], d["vmin_cases"], d["vmin"], d["paper"]
        defs = cases_literal(root, "kuls/char/vmin.py", "VminCase")
    except (OSError, SourceError, KeyError, ValueError) as e:
        doc.fail(None, f"{rel}: {e} (`make compare`)")
        doc.unsourced = True
        doc.finish()
        return doc
    cells = (cell, ref)
    if d.get("netlist_kind") != "pex":
        doc.fail(None, f"{rel}: netlist_kind {d.get('netlist_kind')!r}; the report states the extracted netlists")
    for i in doc.find("# "):
        doc.match(i, doc.line(i), [f"# {cell} against {ref}"], "title")
    figs = {k: {c: p["cells"][c]["figures"] for c in cells} for k, p in pts.items()}

    def all_figs(key):
        return [f[c][key] for f in figs.values() for c in cells]
    for i in doc.find("Both cells on the same bench"):
        doc.match(i, doc.line(i), [
            "Both cells on the same bench in the same run, extracted netlists (", Q(d["netlist_kind"], rel), "): ",
            Q(s["corner"], f"{rel} setup.corner"), ", ", N(s["temp_c"], f"{rel} setup.temp_c"), " °C, VDD ",
            N([s["vdd"]] + all_figs("vdd_v"), f"{rel} setup.vdd, figures.vdd_v"), " V, A ",
            N([s["freq_hz"] / 1e6] + [1e-6 / x for x in all_figs("period_s")],
              f"{rel} setup.freq_hz, figures.period_s"),
            " MHz with ", N(s["edge_s"] * 1e9, f"{rel} setup.edge_s"), " ns edges, ",
            N(s["cload_f"] * 1e15, f"{rel} setup.cload_f"), " fF load.", WILD, " after ",
            N([s["hold_s"] * 1e3] + [x * 1e3 for x in all_figs("static_hold_s")],
              f"{rel} setup.hold_s, figures.static_hold_s"), " ms holds;", WILD, " Ratio = EDP of ",
            Q(cell, f"{rel} cell"), " / EDP of ", Q(ref, f"{rel} reference"), WILD], "bench")
    sections = _sections(doc)
    vddl_secs = [(a, b) for a, b in sections if doc.lines[a].startswith("## VDDL ")]
    if len(vddl_secs) != len(pts):
        doc.fail(None, f"{len(vddl_secs)} VDDL sections, {rel} holds {len(pts)} points")
    for (a, b), (k, p) in zip(vddl_secs, pts.items()):
        src = f"{rel} points.{k}"
        doc.match(a, doc.line(a), ["## VDDL ", N([p["vddl_v"]] + [figs[k][c]["vddl_v"] for c in cells],
                                                  f"{src}.vddl_v, figures.vddl_v"), " V"], f"{k} heading")
        t = [x for x in doc.tables() if a < x.header_line < b]
        if len(t) != 1:
            doc.fail(a, f"{k}: {len(t)} tables in the section, expected one")
        elif doc.header_is(t[0], COMPARE_HEADER):
            printed = []
            for i, row in t[0].rows:
                if not doc.row_cells(t[0], i, row):
                    continue
                c = row[0].text
                printed.append(c)
                if c not in cells:
                    doc.fail(i, f"{k}: row {c!r} is neither {cell} nor {ref}")
                    continue
                f, fs = figs[k][c], f"{src}.cells.{c}.figures"

                def n(key, scale):
                    return N(None if f.get(key) is None else f[key] * scale, f"{fs}.{key}")
                edp = f.get("edp_js")
                de = None if f.get("delay_s") is None or f.get("energy_j") is None else f["delay_s"] * f["energy_j"]
                doc.match(i, row[0], [Q(c, rel)], f"{k} {c}")
                doc.match(i, row[1], [n("delay_s", 1e9), " (", n("delay_rise_s", 1e9), " / ", n("delay_fall_s", 1e9),
                                      ")"], f"{k} {c} delay")
                doc.match(i, row[2], [n("energy_j", 1e15)], f"{k} {c} energy")
                doc.match(i, row[3], [n("static_w", 1e9)], f"{k} {c} static")
                doc.match(i, row[4], [N(None if edp is None and de is None else
                                        [None if x is None else x * 1e24 for x in (edp, de)],
                                        f"{fs}.edp_js, delay_s x energy_j")], f"{k} {c} EDP")
                doc.match(i, row[5], [n("duty", 1)], f"{k} {c} duty")
                doc.match(i, row[6], ["yes" if p["cells"][c]["judge"]["pass"] else "NO"], f"{k} {c} converts")
            if sorted(printed) != sorted(cells):
                doc.fail(t[0].header_line, f"{k}: rows {printed}, expected one for each of {list(cells)}")
        lines = [i for i in range(a, b) if doc.lines[i].startswith("EDP ratio ")]
        if len(lines) != 1:
            doc.fail(a, f"{k}: {len(lines)} EDP ratio lines, expected one")
            continue
        e_c, e_r = figs[k][cell].get("edp_js"), figs[k][ref].get("edp_js")
        mine = None if e_c is None or e_r is None or not e_r else e_c / e_r
        r = p.get("edp_ratio")
        doc.match(lines[0], doc.line(lines[0]), [
            "EDP ratio ", Q(cell, f"{rel} cell"), " / ", Q(ref, f"{rel} reference"), ": ",
            N(None if r is None and mine is None else [r, mine], f"{src}.edp_ratio, and its two cells' edp_js "
              f"({cell} over {ref})")], f"{k} EDP ratio")
    # ---- lowest VDDL: each cell's committed vmin file, the cases of kuls/char/vmin.py
    files = {}
    for c in cells:
        vrel = f"reports/results/vmin_{c}.json"
        if vm.get(c, {}).get("file") != vrel:
            doc.fail(None, f"{rel} vmin.{c}.file is {vm.get(c, {}).get('file')!r}, not {vrel}")
        if (root / vrel).is_file():
            try:
                files[c] = read_json(root / vrel, "kuls.vmin/2", c)
            except (SourceError, ValueError) as e:
                doc.fail(None, f"{vrel}: {e}")
    for i in doc.find("Read from each cell's committed `make vmin` result"):
        parts = ["Read from each cell's committed `make vmin` result, not simulated here."]
        for j, col in enumerate(("tt", "ss", "worst")):
            case = cols.get(col)
            if case not in defs or case not in vc:
                doc.fail(i, f"column {col}: case {case!r} is not a case of kuls/char/vmin.py and {rel}")
                break
            df, cj = defs[case], vc[case]
            src = f"kuls/char/vmin.py CASES[{case}], {rel} vmin_cases, the vmin files"
            if df["corner"] != cj["corner"] or any(v["cases"][case].get("corner") != df["corner"]
                                                   for v in files.values() if case in v.get("cases", {})):
                doc.fail(i, f"{case}: corner differs between kuls/char/vmin.py, {rel} and the vmin files")

            def vals(key, fkey):
                return [df[fkey], cj[key]] + [v["cases"][case].get(key) for v in files.values()
                                              if case in v.get("cases", {})]
            parts += [" " if j == 0 else "; ", col, " (the paper's worst corner)" if col == "worst" else "", ": ",
                      Q(df["corner"], src), ", ", N(vals("temp_c", "temp_c"), src), " °C, VDD ",
                      N(vals("vdd_v", "vdd"), src), " V"]
            if col == "worst":
                parts += [", VDDL applied = nominal × ", N(vals("vddl_factor", "vddl_factor"), src)]
        else:
            doc.match(i, doc.line(i), parts + ["."], "vmin cases")
    vt = [x for x in doc.tables() if x.header[0].text == "cell" and x.heading.startswith("## Lowest converting VDDL")]
    if len(vt) != 1:
        doc.fail(None, f"{len(vt)} lowest-VDDL tables, expected one")
    elif doc.header_is(vt[0], ["cell", *cols, "from"]):
        printed = []
        for i, row in vt[0].rows:
            if not doc.row_cells(vt[0], i, row):
                continue
            c = row[0].text
            printed.append(c)
            if c not in cells:
                doc.fail(i, f"vmin row {c!r} is neither {cell} nor {ref}")
                continue
            vrel, e, v = f"reports/results/vmin_{c}.json", vm.get(c, {}), files.get(c)
            doc.match(i, row[0], [Q(c, rel)], f"vmin {c}")
            if v is None:
                if e.get("measured") is not False:
                    doc.fail(i, f"{rel} vmin.{c} says measured, {vrel} is missing")
                for cl in row[1:-1]:
                    doc.match(i, cl, ["not measured yet"], f"vmin {c}")
                doc.match(i, row[-1], [f"`{vrel}` (missing)"], f"vmin {c} from")
                continue
            if not e.get("measured"):
                doc.fail(i, f"{rel} vmin.{c} says not measured, {vrel} exists (`make compare-vmin`)")
                continue
            if v.get("netlist_kind") != "pex":
                doc.fail(i, f"{vrel}: netlist_kind {v.get('netlist_kind')!r}, not the extracted netlist")
            for col, cl in zip(cols, row[1:-1]):
                case = cols[col]
                fc, jc = v["cases"].get(case), e["cases"].get(case)
                if fc is None or jc is None:
                    doc.fail(i, f"vmin {c} {case}: missing from {vrel if fc is None else rel}")
                    continue
                src = f"{vrel} and {rel} vmin.{c}: cases.{case}"
                nom, app = fc["lowest_vddl_nominal_v"], fc["lowest_vddl_applied_v"]
                if fc["spot_check_pass"] is not jc["spot_check_pass"]:
                    doc.fail(i, f"vmin {c} {case}: spot_check_pass differs between {vrel} and {rel}")
                if nom is None or jc["lowest_vddl_nominal_v"] is None:
                    parts = ["none: did not convert at the top of the range"] if nom is None and \
                        jc["lowest_vddl_nominal_v"] is None else [N([nom, jc["lowest_vddl_nominal_v"]], src)]
                else:
                    parts = [N([nom, jc["lowest_vddl_nominal_v"]], f"{src}.lowest_vddl_nominal_v")]
                    if app != nom:
                        parts += [" (applied ", N([app, jc["lowest_vddl_applied_v"]], f"{src}.lowest_vddl_applied_v"),
                                  ")"]
                    if not fc["spot_check_pass"]:
                        parts += [" (spot check failed)"]
                doc.match(i, cl, parts, f"vmin {c} {col}")
            doc.match(i, row[-1], [f"`{vrel}`"], f"vmin {c} from")
        if sorted(printed) != sorted(cells):
            doc.fail(vt[0].header_line, f"vmin rows {printed}, expected one for each of {list(cells)}")
    # ---- the paper's lines, as they stand in the reference file
    qi = doc.find("The paper's normalised EDP of TSCWLS against WLS, quoted from lines ")
    if len(qi) != 1:
        doc.fail(None, f"{len(qi)} lines introducing the paper's quote, expected one")
        doc.finish()
        return doc
    ref_path = Path(os.environ.get("KULS_REFERENCE", pq["dir"])) / pq["file"]
    try:
        ref_lines = ref_path.read_text().splitlines()
    except OSError as e:
        doc.fail(qi[0], f"reference file {ref_path}: {e}: the quote cannot be traced")
        doc.finish()
        return doc
    first, last = pq["lines"]
    want = ref_lines[first - 1:last]
    if want != pq["text"] or not want:
        doc.fail(qi[0], f"{rel} paper.text is not lines {first}..{last} of {ref_path}")
    qsrc = f"{ref_path} lines {first}..{last}"
    doc.match(qi[0], doc.line(qi[0]), [
        "The paper's normalised EDP of TSCWLS against WLS, quoted from lines ", N(first, f"{rel} paper.lines"), "–",
        N(last, f"{rel} paper.lines"), " of `", Q(pq["file"], f"{rel} paper.file"), "` (",
        Q(pq["dir"], f"{rel} paper.dir"), "):"], "quote")
    quoted = [i for i in range(qi[0] + 1, len(doc.lines)) if doc.lines[i].startswith(">")]
    if len(quoted) != len(want):
        doc.fail(qi[0], f"{len(quoted)} quoted lines, {qsrc} are {len(want)}")
    for i, w in zip(quoted, want):
        doc.match(i, doc.line(i), ["> ", Q(w, qsrc)], "quoted line")
    doc.finish()
    return doc


# ============================================================================================ run

def documents(root: Path, results: Path, only=None) -> list[Doc]:
    docs = []
    cat = yaml.safe_load((root / "docs" / "catalogue.yaml").read_text())
    cells = {c["name"] for c in cat["cells"]}
    if not only or "report" in only:
        for p in sorted((root / "reports").glob("*.md")):
            if p.stem in cells and row_family(root, p.stem):
                docs.append(check_row_report(root, p.stem))
            elif p.stem in cells:
                docs.append(check_report(root, results, p.stem))
            elif p.stem.startswith("sizing_") and p.stem.removeprefix("sizing_") in cells:
                docs.append(check_sizing(root, p.stem.removeprefix("sizing_")))
            elif p.stem == "compare":
                docs.append(check_compare(root))
            else:
                d = Doc(root, f"reports/{p.name}")
                d.fail(None, "no rule of figcheck reads this report (its numbers are traced to nothing)")
                docs.append(d)
    if not only or "datasheet" in only:
        for p in sorted((root / "cells").glob("*/datasheet.md")):
            if row_family(root, p.parent.name):
                docs.append(check_row_datasheet(root, p.parent.name))
            else:
                docs.append(check_datasheet(root, results, p.parent.name))
    if not only or "pending" in only:
        docs.append(check_pending(root))
    return docs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", type=lambda p: Path(p).resolve(), default=ROOT)
    ap.add_argument("--results", type=Path,
                    help="build results the report and datasheet read (default <root>/build/results)")
    ap.add_argument("--only", nargs="+", choices=["report", "datasheet", "pending"])
    ap.add_argument("--json", type=Path, help="write the findings here")
    a = ap.parse_args(argv)
    results = a.results or a.root / "build" / "results"
    docs = documents(a.root, results, a.only)
    fails = [f for d in docs for f in d.failures]
    for d in docs:
        print(f"figcheck {d.rel}: {d.traced} numbers traced, {len(d.failures)} failure(s)")
    for f in fails:
        print(f"  FAIL {f}")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        per_doc = {d.rel: {"traced": d.traced, "failures": d.failures} for d in docs}
        a.json.write_text(json.dumps({"pass": not fails, "documents": per_doc}, indent=1) + "\n")
    print(f"figcheck: {'PASS' if not fails else 'FAIL'} ({sum(d.traced for d in docs)} numbers traced in {len(docs)} "
          f"documents, {len(fails)} failure(s))")
    return 0 if not fails else 1


if __name__ == "__main__":
    sys.exit(main())
