"""The brief's catalogue (docs/catalogue.yaml) and, for each item, whether it is built.

An item is one cell's view, one cell's Liberty corner, one cell's damage kind or the block's use of one cell.
"Built" is read from the repository's files only, by one small function per kind, each returning None when the
item is built or the reason it is not; docs/catalogue.yaml says in words what each function checks.
"""
from __future__ import annotations

import ast
import functools
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
CATALOGUE = Path("docs/catalogue.yaml")


class CatalogueError(ValueError):
    pass


@dataclass(frozen=True)
class Item:
    id: str          # "<kind>/<cell>/<what>", stable: the pending list's row id
    kind: str        # view, liberty, damage, block
    cell: str
    name: str        # the view, corner, damage kind or block
    what: str
    target: str      # what "built" means for this item, in words
    issue: int
    reason: str | None   # None: built; else what is missing

    @property
    def built(self) -> bool:
        return self.reason is None


def load(root: Path = ROOT) -> dict:
    path = root / CATALOGUE
    cat = yaml.safe_load(path.read_text())
    for key in ("families", "cells", "views", "corners", "damages", "damage_tests", "block"):
        if key not in cat:
            raise CatalogueError(f"{path}: no {key}")
    for c in cat["cells"]:
        if c["family"] not in cat["families"]:
            raise CatalogueError(f"{path}: cell {c['name']} has unknown family {c['family']}")
    for name, fam in cat["families"].items():
        unknown = set(fam["damages"]) - set(cat["damages"])
        if unknown:
            raise CatalogueError(f"{path}: family {name} names unknown damage kinds {sorted(unknown)}")
        extra = set(fam.get("damage_keys", {})) - set(fam["damages"])
        if extra:
            raise CatalogueError(f"{path}: family {name} gives damage_keys for kinds it does not owe {sorted(extra)}")
    for v in cat["views"]:
        if v["check"] not in VIEW_CHECKS:
            raise CatalogueError(f"{path}: view {v['id']} has unknown check {v['check']}")
    return cat


# ---------------------------------------------------------------------------------------------- views
# Each check gets the file's text, the cell and its family; None when the file is the view, else why not.

def _subckt(text: str, cell: str, family: dict) -> str | None:
    if re.search(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", text, re.I | re.M):
        return None
    return f"no .SUBCKT {cell}"


def _module_names(text: str) -> tuple[dict, set, set]:
    """Top-level names of a Python file: {name: constant} of constant assignments, every assigned name,
    and the function names."""
    consts, assigned, funcs = {}, set(), set()
    for node in ast.parse(text).body:
        if isinstance(node, ast.Assign):
            for t in node.targets:
                if isinstance(t, ast.Name):
                    assigned.add(t.id)
                    if isinstance(node.value, ast.Constant):
                        consts[t.id] = node.value.value
        elif isinstance(node, ast.FunctionDef):
            funcs.add(node.name)
    return consts, assigned, funcs


def _hdl21_source(text: str, cell: str, family: dict) -> str | None:
    consts, _, funcs = _module_names(text)
    if consts.get("CELL") != cell:
        return f'does not set CELL = "{cell}"'
    if "module" not in funcs:
        return "defines no module()"
    return None


def _stick_diagram(text: str, cell: str, family: dict) -> str | None:
    _, assigned, _ = _module_names(text)
    return None if "STICK" in assigned else "sets no STICK"


def _lef_macro(text: str, cell: str, family: dict) -> str | None:
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.S | re.M)
    if not m:
        return f"no MACRO {cell} ... END {cell}"
    if not re.search(r"^\s*SIZE\s+[\d.]+\s+BY\s+[\d.]+", m.group(1), re.M):
        return f"MACRO {cell} has no SIZE"
    return None


def _verilog_specify(text: str, cell: str, family: dict) -> str | None:
    m = re.search(rf"^\s*module\s+{re.escape(cell)}\b(.*?)^\s*endmodule", text, re.S | re.M)
    if not m:
        return f"no module {cell}"
    spec = re.search(r"^\s*specify\b(.*?)^\s*endspecify", m.group(1), re.S | re.M)
    if not spec:
        return f"module {cell} has no specify block"
    missing = [f"{a}->{b}" for a, b in family["arcs"]
               if not re.search(rf"\(\s*{a}\s*[=*]>\s*{b}\s*\)", spec.group(1))]
    return f"specify lacks arc(s) {', '.join(missing)}" if missing else None


def _datasheet_title(text: str, cell: str, family: dict) -> str | None:
    first = text.splitlines()[0].strip() if text.strip() else ""
    return None if first == f"# {cell}" else f'first line is not "# {cell}"'


VIEW_CHECKS = {
    "subckt": _subckt,
    "hdl21_source": _hdl21_source,
    "stick_diagram": _stick_diagram,
    "lef_macro": _lef_macro,
    "verilog_specify": _verilog_specify,
    "datasheet_title": _datasheet_title,
}


def view_reason(root: Path, cell: str, family: dict, view: dict) -> str | None:
    rel = view["file"].format(cell=cell)
    path = root / rel
    if not path.is_file():
        return f"{rel} missing"
    why = VIEW_CHECKS[view["check"]](path.read_text(errors="replace"), cell, family)
    return f"{rel}: {why}" if why else None


# ---------------------------------------------------------------------------------------------- Liberty corners

def _volts(v: float) -> str:
    return f"{v:.2f}".replace(".", "p")


def _celsius(t: float) -> str:
    return f"m{-t:g}" if t < 0 else f"{t:g}"


def liberty_name(cell: str, corner: dict, vddl: float) -> str:
    """docs/naming.md: <cell>_<corner>_<VDD>V_<VDDL>V_<temp>C.lib"""
    return f"{cell}_{corner['id']}_{_volts(corner['vdd_v'])}V_{_volts(vddl)}V_{_celsius(corner['temp_c'])}C.lib"


def _lib_number(text: str, attr: str) -> float | None:
    m = re.search(rf"^\s*{attr}\s*:\s*([-\d.eE+]+)\s*;", text, re.M)
    return float(m.group(1)) if m else None


def _liberty_file_reason(path: Path, cell: str, corner: dict, vddl: float) -> str | None:
    text = path.read_text(errors="replace")
    stem = path.name[:-len(".lib")]
    if not re.search(rf"^\s*library\s*\(\s*{re.escape(stem)}\s*\)", text, re.M):
        return f"is not library ({stem})"
    if not re.search(rf"^\s*cell\s*\(\s*{re.escape(cell)}\s*\)", text, re.M):
        return f"has no cell ({cell})"
    if _lib_number(text, "nom_voltage") != corner["vdd_v"]:
        return f"nom_voltage is not {corner['vdd_v']}"
    if _lib_number(text, "nom_temperature") != corner["temp_c"]:
        return f"nom_temperature is not {corner['temp_c']}"
    m = re.search(r"voltage_map\s*\(\s*VDDL\s*,\s*([-\d.eE+]+)\s*\)", text)
    if not m or float(m.group(1)) != vddl:
        return f"has no voltage_map (VDDL, {vddl})"
    return None


def liberty_reason(root: Path, cell: str, corner: dict) -> str | None:
    reasons = []
    for vddl in corner["vddl_v"]:
        rel = f"cells/{cell}/{liberty_name(cell, corner, vddl)}"
        path = root / rel
        if not path.is_file():
            others = sorted(p.name for p in (root / "cells" / cell).glob(f"{cell}_*.lib"))
            reasons.append(f"{rel} missing" + (f" (the cell has {', '.join(others)})" if others else ""))
            continue
        why = _liberty_file_reason(path, cell, corner, vddl)
        if why:
            reasons.append(f"{rel} {why}")
    return "; ".join(reasons) or None


# ---------------------------------------------------------------------------------------------- damage kinds

@functools.lru_cache(maxsize=None)
def _damage_trial(root: Path, cell: str, key: str) -> str | None:
    """Apply damage.DAMAGES[key] to the cell's layout: None when it gives a copy that differs, else why not."""
    for rel in (f"cells/{cell}/sticks.py", f"cells/{cell}/{cell}.cdl"):
        if not (root / rel).is_file():
            return f"no layout to damage ({rel} missing)"
    if root != ROOT:
        raise CatalogueError("the damage probe generates this repository's layouts only")
    from kuls.layout import damage
    if key in damage.SCHEMATIC_DAMAGES:        # the schematic damaged, the layout the cell's own
        text = (root / f"cells/{cell}/{cell}.cdl").read_text()
        try:
            changed = damage.SCHEMATIC_DAMAGES[key](text, cell) != text
        except Exception as e:
            return f"damage {key} does not apply to {cell}: {type(e).__name__}: {e}"
        return None if changed else f"damage {key} leaves {cell} unchanged"
    if key not in damage.DAMAGES:
        return f"kuls/layout/damage.py has no {key}"
    cell_layout = _layout(cell)
    try:
        copy = damage.DAMAGES[key](cell_layout)
    except Exception as e:      # the damage does not fit this layout: the row says how
        return f"damage {key} does not apply to {cell}: {type(e).__name__}: {e}"
    if not _differs(copy, cell_layout):
        return f"damage {key} leaves {cell} unchanged"
    return None


@functools.lru_cache(maxsize=None)
def _layout(cell: str):
    from kuls.layout.gen import generate
    return generate(cell, ROOT / "cells" / cell / f"{cell}.cdl")


def _differs(a, b) -> bool:
    import klayout.db as db
    return any(not (a.shapes.get(k, db.Region()) ^ b.shapes.get(k, db.Region())).is_empty()
               for k in set(a.shapes) | set(b.shapes))


def _names_damage(node: ast.expr) -> bool:
    """`damage` or `kuls.layout.damage`"""
    return (isinstance(node, ast.Name) and node.id == "damage") or \
        (isinstance(node, ast.Attribute) and node.attr == "damage")


def _test_uses(path: Path) -> tuple[bool, set, set]:
    """(imports kuls.layout.damage, string constants, attributes used on the damage module) of a test module."""
    tree = ast.parse(path.read_text())
    imports = False
    strings, calls = set(), set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "kuls.layout" and \
                any(a.name == "damage" for a in node.names):
            imports = True
        elif isinstance(node, ast.Import) and any(a.name == "kuls.layout.damage" for a in node.names):
            imports = True
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            strings.add(node.value)
        elif isinstance(node, ast.Attribute) and _names_damage(node.value):
            calls.add(node.attr)
    return imports, strings, calls


def damage_tested(root: Path, pattern: str, cell: str, kind: dict) -> str | None:
    for path in sorted(root.glob(pattern)):
        imports, strings, attrs = _test_uses(path)
        if imports and cell in strings and (kind["function"] in attrs or set(kind["keys"]) & strings):
            return None
    return f"no test module ({pattern}) imports kuls.layout.damage, names {cell} and uses {kind['function']} " \
           f"or {'/'.join(kind['keys'])}"


def damage_kind(cat: dict, family: dict, name: str) -> dict:
    """The damage kind `name` as a family owes it: the family's damage_keys for it, if it gives any."""
    kind = dict(cat["damages"][name])
    if name in family.get("damage_keys", {}):
        kind["keys"] = list(family["damage_keys"][name])
    return kind


def damage_reason(root: Path, cell: str, kind: dict, pattern: str) -> str | None:
    offered = [r for r in (_damage_trial(root, cell, k) for k in kind["keys"]) if r]
    if offered:
        return "; ".join(offered)
    return damage_tested(root, pattern, cell, kind)


# ---------------------------------------------------------------------------------------------- block

def _strip_verilog_comments(text: str) -> str:
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def _make_variables(text: str, names: list[str]) -> set[str]:
    """Words assigned (=, :=, ?=, +=) to the given make variables."""
    words = set()
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        m = re.match(r"\s*(?:export\s+)?(\w+)\s*[:?+]?=\s*(.*)$", line)
        if m and m.group(1) in names:
            words.update(m.group(2).split())
    return words


def block_reason(root: Path, cell: str, block: dict) -> str | None:
    verilog = _strip_verilog_comments((root / block["verilog"]).read_text())
    if re.search(rf"^\s*{re.escape(cell)}\s+(#\s*\(.*?\)\s*)?\w+\s*\(", verilog, re.M | re.S):
        return None
    placed = _make_variables((root / block["config"]).read_text(), block["placement_variables"])
    if cell in placed:
        return None
    return f"{block['verilog']} does not instantiate {cell} and {block['config']} does not place it " \
           f"({', '.join(block['placement_variables'])})"


# ---------------------------------------------------------------------------------------------- items

def items(root: Path = ROOT) -> list[Item]:
    """Every catalogue item, in catalogue order (per cell: views, corners, damage kinds, block)."""
    cat = load(root)
    out = []
    for c in cat["cells"]:
        cell, fam = c["name"], cat["families"][c["family"]]
        for v in cat["views"]:
            out.append(Item(f"view/{cell}/{v['id']}", "view", cell, v["id"], f"{cell}: {v['what']}",
                            f"{v['file'].format(cell=cell)} {v['built'].format(cell=cell)}",
                            v.get("issue", c["issue"]), view_reason(root, cell, fam, v)))
        for k in cat["corners"]:
            names = ", ".join(f"cells/{cell}/{liberty_name(cell, k, v)}" for v in k["vddl_v"])
            out.append(Item(f"liberty/{cell}/{k['id']}", "liberty", cell, k["id"],
                            f"{cell}: Liberty {k['id']} ({k['process']}, VDD {k['vdd_v']:.2f} V, {k['temp_c']} C)",
                            f"{names} declares cell ({cell}) at that corner", k.get("issue", c["issue"]),
                            liberty_reason(root, cell, k)))
        for d in fam["damages"]:
            kind = damage_kind(cat, fam, d)
            out.append(Item(f"damage/{cell}/{d}", "damage", cell, d, f"{cell}: damaged copy, {kind['what']}",
                            f"kuls/layout/damage.py {'/'.join(kind['keys'])} applies to {cell} and a test uses it",
                            c["issue"], damage_reason(root, cell, kind, cat["damage_tests"])))
        b = cat["block"]
        out.append(Item(f"block/{cell}/{b['name']}", "block", cell, b["name"], f"{cell}: used in block {b['name']}",
                        f"{b['verilog']} instantiates it or {b['config']} places it", c["issue"],
                        block_reason(root, cell, b)))
    return out
