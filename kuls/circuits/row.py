"""Row cells: the double-height tap and the fills (docs/frame.md, "Tap policy") -- supply ports and no device.

A tie is not a device of the schematic: the kit's LVS extracts it as the connection of a well or of the
substrate to its supply's Metal1 (an n-tap joins the VDD NWell to VDD, a p-tap the substrate to VSS), so the
schematic of the tap and of a fill is its supply ports alone, in the fixed order VDD VDDL VSS, as the kit writes
its own fill cells (`.SUBCKT sg13g2_fill_1 VDD VSS`, no element). kuls.signoff.ties reads, from the kit LVS's
extraction, which net each well and the substrate are on.
"""
from __future__ import annotations

import hdl21 as h

PORT_ORDER = ("VDD", "VDDL", "VSS")
SUPPLY = {"VDD": "high supply", "VDDL": "low supply", "VSS": "ground"}

# what each kind of row cell is, for its module's description (and the datasheet)
KINDS = {
    "tap": "double-height tap: p-tap under both VSS rails (substrate on VSS), n-tap under the VDD rail (VDD NWell "
           "on VDD)",
    "fill": "double-height fill: rails, VDDL stripes, VDD NWell and implants run on through it; no Activ",
}


def row_module(name: str, kind: str) -> h.Module:
    """A row cell `name` of `kind` ("tap" / "fill"): ports VDD VDDL VSS, no device."""
    if kind not in KINDS:
        raise ValueError(f"{name}: unknown row cell kind {kind!r} (known: {', '.join(KINDS)})")
    m = h.Module(name=name)
    for port in PORT_ORDER:          # the subckt's port order is the declaration order
        setattr(m, port, h.Inout(desc=SUPPLY[port]))
    return m
