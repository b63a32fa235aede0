"""Read device sizes (W, L, ng) and connections of a cell from its M-style CDL (the LVS reference); read_subckt()
reads the ports and element nets of any SPICE/CDL subckt (M or X device lines, an extraction's too).

The layout generator takes every device size from here, never from the stick diagram.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Tuple

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)
_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}  # to um (bare numbers in CDL = metres)


def _um(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)\s*([a-zA-Z]*)", text.strip())
    if not m:
        raise ValueError(f"cannot read size {text!r}")
    num, unit = float(m.group(1)), m.group(2).lower()
    if unit == "":
        return num * 1e6  # SI metres
    if unit.startswith("meg"):
        raise ValueError(f"unexpected unit in {text!r}")
    if unit[0] not in _SCALE:
        raise ValueError(f"unknown unit in {text!r}")
    return num * _SCALE[unit[0]]


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float   # total width, um
    l: float   # um
    ng: int
    m: int = 1

    @property
    def kind(self) -> str:
        return "p" if "pmos" in self.model else "n"


@dataclass
class Subckt:
    name: str
    ports: List[str]
    devices: Dict[str, Device]


def joined_lines(text: str) -> List[str]:
    """The text's lines with each '+' continuation joined to the line before it."""
    lines: List[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_cdl(path: str | Path, cell: str) -> Subckt:
    lines = joined_lines(Path(path).read_text())
    cur = None
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            cur = Subckt(t[1], t[2:], {}) if t[1] == cell else None
            continue
        if t[0].upper() == ".ENDS":
            if cur is not None:
                return cur
            continue
        if cur is None or not t[0].upper().startswith("M"):
            continue
        params = dict(p.split("=", 1) for p in t[6:] if "=" in p)
        params = {k.lower(): v for k, v in params.items()}
        dev = Device(name=t[0], d=t[1], g=t[2], s=t[3], b=t[4], model=t[5], w=_um(params["w"]),
                     l=_um(params["l"]), ng=int(float(params.get("ng", params.get("nf", "1")))),
                     m=int(float(params.get("m", "1"))))
        cur.devices[dev.name] = dev
        # "MMC1" is element M named "MC1": address devices by the name after the element letter too
        if dev.name[:1].upper() == "M" and len(dev.name) > 1:
            cur.devices.setdefault(dev.name[1:], dev)
    raise ValueError(f"subckt {cell!r} not found in {path}")


def read_subckt(text: str, top: str) -> Tuple[List[str], List[Tuple[str, List[str], str]]]:
    """(ports, elements) of subckt `top` in a SPICE/CDL text: each element (name, its nets, its model or ''),
    '+' continuations joined. M lines and X lines of MOS models give their four nets d g s b; another element
    all its tokens before the first parameter but the last (its model/value)."""
    ports, elements, inside, seen = [], [], False, False
    for ln in joined_lines(text):
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == top
            if inside:
                ports, seen = [p for p in t[2:] if "=" not in p], True
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if not inside or t[0].startswith("."):
            continue
        words = [w for w in t[1:] if "=" not in w]
        if len(words) >= 5 and MOS.match(words[4]):
            elements.append((t[0], words[:4], words[4]))
        else:
            elements.append((t[0], words[:-1] if len(words) > 1 else words, words[-1] if len(words) > 1 else ""))
    if not seen:
        raise ValueError(f"no subckt {top}")
    return ports, elements


def write_cdl(path: str | Path, cell: str, ports: List[str], devices: List[Device]) -> None:
    out = [f".SUBCKT {cell} {' '.join(ports)}"]
    for d in devices:
        out.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:.3f}u l={d.l:.3f}u ng={d.ng} m={d.m}")
    out.append(".ENDS")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out) + "\n")
