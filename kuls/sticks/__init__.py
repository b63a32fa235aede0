"""Stick diagrams as data: device chains in rows, gate-contact choices, and net routes in track units.

A stick diagram holds no coordinate in um and no device size: the generator (kuls.layout.gen) takes the sizes
from the cell's CDL and the dimensions from the kit's rule table, and turns these units into geometry:

- rows: ``NB`` (bottom p-substrate row, NMOS), ``PB`` (bottom half of the VDD NWell band, PMOS), ``PT`` (top
  half of the band, PMOS), ``NT`` (top p-substrate row, NMOS), ``VL`` (PMOS in the cell's own VDDL NWell,
  bottom half of the band). N rows sit next to the VSS rails, P rows next to the VDD rail.
- a :class:`Chain` is one diffusion strip of a row: it starts with the diffusion column of net ``start`` and
  runs through ``devices`` left to right; each device is expanded into its fingers (ng from the CDL) and
  shares its first column with the previous device when the nets agree, else the chain breaks (a diffusion
  gap). Columns are addressed as ``"MC2.D"`` / ``"MC2.S"`` (all columns of that terminal of the device).
- x placement: ``x`` = the first column's centre on Metal2 track ``x`` (x * 0.48 um), or ``align`` =
  (my terminal, other terminal): my column is placed on the other (already placed) column's x.
- a :class:`Gate` says where a device's gate contact goes: ``side`` "in" (toward the row's gap, away from the
  rail) or "out" (toward the rail), over which of the device's outer diffusion columns (``over`` "L"/"R")
  or over the gate itself ("G"), at Metal1 track ``y`` (y * 0.42 um) or, if None, as close to the Activ as
  the contact rules allow and clear of the Metal1 strip of the column it sits over (``above`` = a device
  whose contact bar this one must clear by a poly space). ``share`` names a device of the facing row whose gate is the same poly line
  (kit inverter style); the contact then sits in the gap between the two rows.
- a :class:`Route` is a net's wire on one layer through points (x-ref, y-ref): x-ref is a column/terminal
  ("MC2.D", "MC2.G" for its gate contact) or a Metal2 track number (float); y-ref is a Metal1 track number or
  a terminal (its contact / pad height); ``"DEV.T*"`` stands for all columns of a terminal (y "clear": a
  Metal1 bar just above the other nets' strips it crosses). Points on a terminal get the via (Metal2 routes) and the terminal's
  Metal1 is stretched to reach them.
- ``pins``: Metal1 pin of a signal net = named terminal's Metal1 (strip or pad+bar).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import List, Optional, Sequence, Tuple, Union

Ref = Union[str, float, int]


@dataclass(frozen=True)
class Chain:
    row: str
    start: str
    devices: Tuple[str, ...]
    x: Optional[float] = None
    align: Optional[Tuple[str, str]] = None


@dataclass(frozen=True)
class Gate:
    device: str
    side: str = "in"
    over: str = "G"
    y: Optional[float] = None
    share: Optional[str] = None
    above: Optional[str] = None   # stack this contact's poly bar a poly space beyond that device's


@dataclass(frozen=True)
class Route:
    net: str
    layer: str            # "M1" or "M2"
    points: Tuple[Tuple[Ref, Ref], ...]


@dataclass(frozen=True)
class Stick:
    cell: str
    chains: Tuple[Chain, ...]
    gates: Tuple[Gate, ...]
    routes: Tuple[Route, ...]
    pins: Tuple[Tuple[str, str], ...]          # (net, terminal whose Metal1 is the pin)
    vddl: Tuple[str, ...] = ()                 # terminals tied to the VDDL Metal3 stripes
    width_sites: Optional[int] = None          # fixed width in sites, else the smallest that fits
    notes: str = ""

    def chain_of(self, device: str) -> Chain:
        for c in self.chains:
            if device in c.devices:
                return c
        raise KeyError(f"device {device!r} is in no chain of the stick {self.cell}")

    def gate_of(self, device: str) -> Gate:
        for g in self.gates:
            if g.device == device:
                return g
        return Gate(device)


def chain(row: str, start: str, *devices: str, x: float | None = None,
          align: Tuple[str, str] | None = None) -> Chain:
    return Chain(row, start, tuple(devices), x, align)


def route(net: str, layer: str, *points: Sequence[Ref]) -> Route:
    return Route(net, layer, tuple(tuple(p) for p in points))
