"""Stick diagrams as data: device chains in rows, gate-contact choices, and net routes in track units.

A stick diagram holds no coordinate in um and no device size: the generator (kuls.layout.gen) takes the sizes
from the cell's CDL and the dimensions from the kit's rule table, and turns these units into geometry. A position
in a stick is either an integer track (Metal2 track ``k`` = x k * 0.48 um, Metal1 track ``k`` = y k * 0.42 um)
or a name (a terminal, a device's gate contact, or one of the symbolic positions below) that the generator
resolves from the frame (kuls.layout.frame) and the rule table (kuls.rules). A fractional track is refused
(LayoutError): it would be a raw coordinate in disguise.

- rows: ``NB`` (bottom p-substrate row, NMOS), ``PB`` (bottom half of the VDD NWell band, PMOS), ``PT`` (top
  half of the band, PMOS), ``NT`` (top p-substrate row, NMOS), ``VL`` (PMOS in the cell's own VDDL NWell,
  bottom half of the band). N rows sit next to the VSS rails, P rows next to the VDD rail.
- a :class:`Chain` is one diffusion strip of a row: it starts with the diffusion column of net ``start`` and
  runs through ``devices`` left to right; each device is expanded into its fingers (ng from the CDL) and
  shares its first column with the previous device when the nets agree, else the chain breaks (a diffusion
  gap). Columns are addressed as ``"MC2.D"`` / ``"MC2.S"`` (all columns of that terminal of the device).
- x placement: ``x`` = the first column's centre on Metal2 track ``x`` (an integer), or ``align`` =
  (my terminal, target): my column (``"DEV.T"``, or ``"DEV.T[i]"`` for its i-th column) is placed on the
  target's x. Targets:

  - ``"DEV.T"`` / ``"DEV.T[i]"``: that (already placed) column's x;
  - ``"DEV.T+"``: right of that column's diffusion island, at the diffusion-break distance (Act.b);
  - ``"NBR_WELL+"``: the leftmost position of a PMOS in a well of its own at the cell's left edge: my column's
    Activ is NW.c inside an NWell whose left edge keeps NW.b1 from a kit neighbour's VDD well reaching
    ``KIT_NW_REACH`` into the cell (x = KIT_NW_REACH + NW.b1 + NW.c + Activ beyond a column centre);
  - ``"VDDL_WELL+"``: the first VDD PMOS: its Activ NW.c inside a VDD well NW.b1 right of the VDDL well (whose
    edge is NW.c beyond the VDDL PMOS' Activ; the VL chain must be placed first).
- a :class:`Gate` says where a device's gate contact goes: ``side`` "in" (toward the row's gap, away from the
  rail) or "out" (toward the rail), over which of the device's outer diffusion columns (``over`` "L"/"R")
  or over the gate itself ("G"). Its height ``y`` is

  - an integer Metal1 track (checked: Cnt.e from its Activ, Gat.b from other nets' poly);
  - ``None`` (the gap position): as close to the Activ as the contact rules allow (Cnt.e), clear of the Metal1
    strip of the column it sits over (M1.b), its poly bar a poly space (Gat.b) beyond every other net's poly
    within Gat.b of the bar in x (other devices' finger end caps Gat.c beyond their Activ, and the contact bars
    placed before it), and (``above`` = a device) a poly space beyond that device's contact bar (stacked
    contacts);
  - ``"with:DEV"``: the same height as DEV's contact (DEV listed before it; one line of contacts in a gap).

  ``share`` names a device of the facing row whose gate is the same poly line (kit inverter style); the
  contact then sits in the gap between the two rows. ``pad`` "v" draws the contact's Metal1 pad (long enough for
  the Metal1 area rule) along y instead of x, for a contact between two columns' strips.
- a :class:`Route` is a net's wire on one layer through points (x-ref, y-ref): x-ref is a column/terminal
  ("MC2.D", "MC2.G" for its gate contact, "@MC2.D" for its x without a via/stretch) or an integer Metal2 track;
  y-ref is an integer Metal1 track or a terminal (its contact / pad height); ``"DEV.T*"`` stands for all columns
  of a terminal (y "clear": a Metal1 bar just above the other nets' strips it crosses). Points on a terminal get
  the via (Metal2 routes) and the terminal's Metal1 is stretched to reach them. Symbolic route positions:

  - y ``"above:NET"`` / ``"below:NET"``: the nearest height above / below NET at which this point keeps its
    spacing from it. NET ``VSS`` / ``VDD`` is a frame rail ("above:VSS" = over the bottom rail, "below:VSS"
    = under the top rail, VDD = the mid rail): the point's Metal1 (a Metal2 route's Via1 with its V1.c1
    end cap; a Metal1 route's wire, M1.e as for a wide line) keeps M1.b from the rail. Any other NET is a wire
    already drawn on the route's layer: the point's end (Metal2: the Via1's Mn.c1 end cap; Metal1: half the
    wire) keeps Mn.b / M1.b from NET's shapes within that spacing of the point in x.
  - y ``"="``: the previous point's height (a horizontal run at a symbolic height, e.g. after "above:NET").
  - x ``"via:K"`` (K an integer Metal2 track), as the end point of a Metal1 wire: the wire ends just far enough
    past track K for a Via1 there with its V1.c1 end cap along the wire (so the pin gets an access point on
    track K). ``"via:-N"`` / ``"via:+N"``: track K is N tracks left / right of the Metal2 track nearest the
    wire's other point (so the wire follows the device placement when the CDL sizes change).
- ``pins``: Metal1 pin of a signal net = named terminal's Metal1 (strip or pad+bar).
- row cells (tap, fill: no devices, ``chains`` empty) give their width in sites (``width_sites``) and say what of
  the frame they carry: ``ties`` (the tie strips: ``"VSS"`` a p-tap under both VSS rails, ``"VDD"`` an n-tap under
  the VDD rail; a shifter carries both), ``vdd_well`` (``"devices"``: from the leftmost VDD PMOS to
  ``NW_OVER_EDGE`` beyond the right edge, as a shifter; ``"through"``: ``NW_OVER_EDGE`` beyond both edges, as a kit
  cell, so that the band runs on through the cell). A row cell draws the rails and both VDDL stripes and does
  not tie the stripes together (a shifter does, through its VDDL columns): the abutting cells and the PDN do.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import List, Optional, Sequence, Tuple, Union

Ref = Union[str, int]


@dataclass(frozen=True)
class Chain:
    row: str
    start: str
    devices: Tuple[str, ...]
    x: Optional[int] = None
    align: Optional[Tuple[str, str]] = None


@dataclass(frozen=True)
class Gate:
    device: str
    side: str = "in"
    over: str = "G"
    y: Optional[Union[int, str]] = None   # Metal1 track, None (gap position) or "with:DEV"
    share: Optional[str] = None
    above: Optional[str] = None   # stack this contact's poly bar a poly space beyond that device's
    pad: str = "h"                # its Metal1 pad long along x ("h") or along y ("v", between close columns)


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
    extra_sites: int = 0                       # sites added to the smallest width that fits (say why)
    notes: str = ""
    ties: Tuple[str, ...] = ("VSS", "VDD")     # tie strips under the rails: "VSS" (p-tap), "VDD" (n-tap)
    vdd_well: str = "devices"                  # "devices" (from the VDD PMOS) or "through" (both edges)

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


def chain(row: str, start: str, *devices: str, x: int | None = None,
          align: Tuple[str, str] | None = None) -> Chain:
    return Chain(row, start, tuple(devices), x, align)


def route(net: str, layer: str, *points: Sequence[Ref]) -> Route:
    return Route(net, layer, tuple(tuple(p) for p in points))
