"""Rule table of a kit, read from the kit's own KLayout DRC deck (no rule value is typed in by hand).

- values: ``rule_decks/sg13g2_tech_default.json`` (``drc_rules``), under the kit's rule names, e.g. ``Cnt_a``;
  ``R.Cnt_a``, ``R["Cnt_a"]`` and ``R["Cnt.a"]`` are the same value (um, or a count / area as the deck has it).
- layers: ``rule_decks/layers_def.drc`` (``activ_drw = get_polygons(1, 0)`` -> ``L["Activ"] == (1, 0)``,
  ``metal1_pin`` -> ``L["Metal1.pin"] == (8, 2)``); label (text) and boundary purposes, which the DRC deck does
  not read, come from the kit's layer map ``sg13g2.map`` (``NAME Metal1/PIN 8 25``, ``DIEAREA 189 4``), which is
  what the kit's standard cells use (``Metal1.text`` (8, 25), ``prBoundary`` (189, 4)).
- deck-coded values: a few rules have their value written inside a ``.drc`` file rather than the json; those the
  cells need are parsed from that file (``DECK_CODED``), never typed in.

``load_rules(kit="nokit")`` raises :class:`UnknownKit` naming the kit.
"""
from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, Tuple

KITS = {"ihp-sg13g2": "sg13g2"}


class UnknownKit(ValueError):
    """The requested kit is not on this machine / not known to KULS."""


class UnknownRule(KeyError):
    """A rule or layer name the kit's deck does not define."""

    def __str__(self) -> str:  # KeyError quotes its message; keep it readable
        return str(self.args[0]) if self.args else "unknown rule"


# Rules whose value the deck writes inside a rule file instead of the json: name -> (deck file, regex).
# The regex captures the value from the rule's output message in that file.
DECK_CODED = {
    "M2_c": ("sg13g2_maximal.drc", r'output\("M2\.c",\s*"[^"]*=\s*([0-9.]+)"'),
    "M2_c1": ("sg13g2_maximal.drc", r'output\("M2\.c1",\s*"[^"]*=\s*([0-9.]+)"'),
    "M2_d": ("sg13g2_maximal.drc", r'output\("M2\.d",\s*"[^"]*=\s*([0-9.]+)"'),
    "M1_c1": ("sg13g2_maximal.drc", r'output\("M1\.c1",\s*"[^"]*=\s*([0-9.]+)"'),
    "M1_d": ("sg13g2_maximal.drc", r'output\("M1\.d",\s*"[^"]*=\s*([0-9.]+)"'),
    # latch-up: LU.a, LU.b, LU.c and LU.d are in the json; the substrate-tie twins of LU.c and LU.d are not
    "LU_c1": ("sg13g2_maximal.drc", r'output\("LU\.c1",\s*"[^"]*=\s*([0-9.]+)"'),
    "LU_d1": ("sg13g2_maximal.drc", r'output\("LU\.d1",\s*"[^"]*=\s*([0-9.]+)"'),
}


def _kit_root(kit: str, pdk_root: str | None) -> Path:
    if kit not in KITS:
        raise UnknownKit(f"unknown kit {kit!r}: KULS knows only {sorted(KITS)}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise UnknownKit(f"kit {kit!r} not found under {root.parent}")
    return root


@dataclass(frozen=True)
class Layer:
    name: str
    purpose: str
    layer: int
    datatype: int

    @property
    def ld(self) -> Tuple[int, int]:
        return (self.layer, self.datatype)


class Layers:
    """Layer table: ``L["Activ"]`` -> (1, 0); ``L["Metal1.pin"]`` -> (8, 2); ``L["Metal1.text"]`` -> (8, 25)."""

    def __init__(self, table: Dict[str, Layer], source: str):
        self._t = table
        self.source = source

    def __getitem__(self, key: str) -> Tuple[int, int]:
        k = key.lower()
        if "." not in k:
            k += ".drw"
        if k not in self._t:
            raise UnknownRule(f"unknown layer {key!r} in {self.source}")
        return self._t[k].ld

    def __contains__(self, key: str) -> bool:
        try:
            self[key]
            return True
        except UnknownRule:
            return False

    def names(self):
        return sorted(self._t)


@dataclass
class Rules:
    """The rule table of one kit. Values in um (areas in um^2), as the kit's deck has them."""

    kit: str
    values: Dict[str, float]
    layers: Layers
    sources: Dict[str, str] = field(default_factory=dict)

    @staticmethod
    def _norm(name: str) -> str:
        return name.replace(".", "_")

    def __getitem__(self, name: str) -> float:
        k = self._norm(name)
        if k not in self.values:
            raise UnknownRule(f"unknown rule {name!r} for kit {self.kit!r} (not in the kit's DRC deck)")
        return self.values[k]

    def __getattr__(self, name: str) -> float:
        if name.startswith("_") or name in ("kit", "values", "layers", "sources"):
            raise AttributeError(name)
        try:
            return self[name]
        except UnknownRule as e:
            raise AttributeError(str(e)) from None

    def __contains__(self, name: str) -> bool:
        return self._norm(name) in self.values

    def nm(self, name: str) -> int:
        """Rule value in database units of 1 nm (all KULS layouts use dbu = 0.001 um)."""
        return int(round(self[name] * 1000))

    def source(self, name: str) -> str:
        return self.sources[self._norm(name)]


_LAYER_RE = re.compile(r"^\s*([a-z0-9_]+)_([a-z0-9]+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)
_MAP_RE = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\d+)\s+(\d+)\s*$", re.M)


def _read_layers(tech: Path) -> Layers:
    deck = tech / "drc" / "rule_decks" / "layers_def.drc"
    mapf = tech / "sg13g2.map"
    table: Dict[str, Layer] = {}
    canon: Dict[str, str] = {}
    # canonical capitalisation of layer names from the map (Activ, GatPoly, Metal1, pSD, NWell, ...)
    maptext = mapf.read_text()
    for nm, purp, lay, dt in _MAP_RE.findall(maptext):
        canon.setdefault(nm.lower(), nm)
    for base, purp, lay, dt in _LAYER_RE.findall(deck.read_text()):
        name = canon.get(base, base)
        table[f"{base}.{purp}"] = Layer(name, purp, int(lay), int(dt))
    for nm, purp, lay, dt in _MAP_RE.findall(maptext):
        if nm == "NAME" and purp.endswith("/PIN"):  # label purpose of a layer's pins
            base = purp.split("/")[0].lower()
            table[f"{base}.text"] = Layer(canon.get(base, base), "text", int(lay), int(dt))
        elif nm == "DIEAREA":  # the cell boundary the kit's cells carry
            table["prboundary.bnd"] = Layer("prBoundary", "bnd", int(lay), int(dt))
    return Layers(table, f"{deck} + {mapf}")


def load_rules(kit: str = "ihp-sg13g2", pdk_root: str | None = None) -> Rules:
    """Read the rule table of `kit` from the kit's DRC deck. Raises UnknownKit for a kit not on this machine."""
    root = _kit_root(kit, pdk_root)
    tech = root / "libs.tech" / "klayout" / "tech"
    decks = tech / "drc" / "rule_decks"
    jpath = decks / f"{KITS[kit]}_tech_default.json"
    raw = json.loads(jpath.read_text())["drc_rules"]
    values: Dict[str, float] = {}
    sources: Dict[str, str] = {}
    for k, v in raw.items():
        if isinstance(v, (int, float)):
            values[k] = float(v)
            sources[k] = str(jpath)
    for k, (fname, rx) in DECK_CODED.items():
        if k in values:
            continue
        text = (decks / fname).read_text()
        m = re.search(rx, text)
        if not m:
            raise UnknownRule(f"rule {k!r} not found in {decks / fname}")
        values[k] = float(m.group(1))
        sources[k] = str(decks / fname)
    return Rules(kit=kit, values=values, layers=_read_layers(tech), sources=sources)
