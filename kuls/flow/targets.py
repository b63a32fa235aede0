"""Figure targets (docs/targets.yaml) measured against the committed results (reports/results/, the LEF).

One evaluation serves both the pending list (the figures not met) and the report's table of figures against
targets, so the two cannot disagree. docs/targets.yaml says how each figure is read and compared.
"""
from __future__ import annotations

import json
import operator
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
TARGETS = Path("docs/targets.yaml")
COMPARE = {"<=": operator.le, ">=": operator.ge}
NUMBERS = ("limit", "scale", "step")


class TargetError(ValueError):
    pass


class ResultError(ValueError):
    """A result file that exists but is not what its target reads: an error, never a pending row."""


@dataclass(frozen=True)
class Figure:
    target: dict
    source: str              # the file the value comes from, relative to the repository
    value: float | None      # None: not measured yet, or null in the result
    measured: str            # the value as printed, with what qualifies it
    met: bool

    @property
    def id(self) -> str:
        return f"figure/{self.target['cell']}/{self.target['id']}"

    @property
    def limit_text(self) -> str:
        return f"{self.target['compare']} {fmt(self.target['limit'], self.target)}"


def load(root: Path = ROOT) -> list[dict]:
    path = root / TARGETS
    targets = yaml.safe_load(path.read_text())["targets"]
    ids = set()
    for t in targets:
        tid = (t.get("cell"), t.get("id"))
        if tid in ids:
            raise TargetError(f"{path}: target {tid} appears twice")
        ids.add(tid)
        if t.get("compare") not in COMPARE:
            raise TargetError(f"{path}: {t.get('id')}: compare must be one of {sorted(COMPARE)}")
        if t.get("reader", "json") not in READERS:
            raise TargetError(f"{path}: {t['id']}: unknown reader {t.get('reader')}")
        for k in NUMBERS:
            if isinstance(t.get(k), bool) or not isinstance(t.get(k), (int, float)):
                raise TargetError(f"{path}: {t['id']}: {k} must be a number, not {t.get(k)!r}")
        if t.get("reader", "json") == "json" and not (t.get("schema") and t.get("key") and t.get("when_null")):
            raise TargetError(f"{path}: {t['id']}: a JSON result needs schema, key and when_null")
    return targets


def meets(value: float, compare: str, limit: float) -> bool:
    """Exactly at the limit is met."""
    return COMPARE[compare](value, limit)


def fmt(value: float, t: dict) -> str:
    return f"{value / t['scale']:.{t['digits']}f} {t['unit']}"


# ---------------------------------------------------------------------------------------------- readers
# Each reader returns (value, qualifiers): qualifiers are printed after the value ("applied 0.364 V") and
# unmet requirements make the figure not met ("but judge.pass is false, needs true").

def dotted(data: dict, key: str, path: Path):
    node = data
    for part in key.split("."):
        if node is None:
            return None
        if not isinstance(node, dict) or part not in node:
            raise ResultError(f"{path}: no {key}")
        node = node[part]
    return node


def _same(found, wanted) -> bool:
    if isinstance(found, bool) or isinstance(wanted, bool):
        return found is wanted
    return found == wanted


def _json_value(path: Path, t: dict) -> tuple[float | None, list[str], list[str]]:
    data = json.loads(path.read_text())
    if data.get("schema") != t["schema"]:
        raise ResultError(f"{path}: schema {data.get('schema')!r}, {t['id']} reads {t['schema']!r}")
    if data.get("cell") != t["cell"]:
        raise ResultError(f"{path}: cell {data.get('cell')!r}, {t['id']} is of {t['cell']!r}")
    value = dotted(data, t["key"], path)
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise ResultError(f"{path}: {t['key']} is {value!r}, not a number")
    notes = []
    for c in t.get("context", []):
        v = dotted(data, c["key"], path)
        notes.append(f"{c['label']} {'n/a' if v is None else fmt(v, t) if c['scaled'] else v}")
    unmet = [f"{k} is {json.dumps(dotted(data, k, path))}, needs {json.dumps(want)}"
             for k, want in t.get("require", {}).items() if not _same(dotted(data, k, path), want)]
    return value, notes, unmet


def _lef_sites(path: Path, t: dict) -> tuple[float | None, list[str], list[str]]:
    text = path.read_text()
    cell = t["cell"]
    m = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}\s*$", text, re.S | re.M)
    if not m:
        raise ResultError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1), re.M)
    site = re.search(r"^\s*SITE\s+(\w+)\s*;", m.group(1), re.M)
    if not (size and site):
        raise ResultError(f"{path}: MACRO {cell} lacks SIZE or SITE")
    sdef = re.search(rf"^SITE {site.group(1)}\s*$(.*?)^END {site.group(1)}\s*$", text, re.S | re.M)
    ssize = sdef and re.search(r"SIZE\s+([\d.]+)\s+BY", sdef.group(1))
    if not ssize:
        raise ResultError(f"{path}: SITE {site.group(1)} is not defined in the file")
    width, site_w = float(size.group(1)), float(ssize.group(1))
    sites = round(width / site_w)
    if abs(sites * site_w - width) > 1e-6:
        raise ResultError(f"{path}: width {width} is not a whole number of {site_w} um sites")
    return sites, [f"SIZE {width:g} um, site {site.group(1)} {site_w:g} um"], []


READERS = {"json": _json_value, "lef_sites": _lef_sites}


# ---------------------------------------------------------------------------------------------- evaluation

def evaluate(t: dict, root: Path = ROOT) -> Figure:
    rel = t["file"].format(cell=t["cell"])
    path = root / rel
    if not path.is_file():
        return Figure(t, rel, None, f"not measured yet: {rel} missing (`{t['make']}`)", False)
    value, notes, unmet = READERS[t.get("reader", "json")](path, t)
    if value is None:
        measured = f"none: {t['when_null']}"
    else:
        measured = fmt(value, t)
    if notes:
        measured += f" ({', '.join(notes)})"
    if unmet:
        measured += f"; not accepted: {'; '.join(unmet)}"
    met = value is not None and not unmet and meets(value, t["compare"], t["limit"])
    return Figure(t, rel, value, measured, met)


def figures(root: Path = ROOT, cell: str | None = None) -> list[Figure]:
    """Every target's figure (or one cell's only: nothing of another cell's results is read)."""
    return [evaluate(t, root) for t in load(root) if cell is None or t["cell"] == cell]
