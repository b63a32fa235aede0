"""The cell's interface order, read a second way from the layout (docs/naming.md, "Port order").

LVS pairs the layout's pins with the schematic's ports by name, so a schematic whose subckt line lists two ports
in exchanged places (X A VDD VDDL VSS) matches as well as the true one. The order is the cell's interface all the
same: every netlist that instantiates a cell by position (the SPICE benches, the block's CDL) joins its n-th net
to the n-th port. Both LVS paths therefore hold the schematic's subckt line against the order the library's rule
gives for the layout's own pins:

  signal inputs (alphabetical), then signal outputs (alphabetical), then the supplies in the frame's order
  (kuls.layout.frame.SUPPLIES: VDD VDDL VSS);

a supply is a pin of that name; a signal pin is an output when some device's source, drain or non-MOS terminal
is on it in the layout's extraction, an input when it reaches gates only. The rule reads nothing of the
schematic under test, so an exchange of any two ports, signal or supply, is a mismatch.
"""
from __future__ import annotations

from pathlib import Path
from typing import Dict, List, Sequence

from kuls.layout.cdl import MOS, read_subckt as subckt
from kuls.layout.frame import SUPPLIES


def roles(pins: Sequence[str], elements) -> Dict[str, str]:
    """Each pin's role: 'supply' (by name), 'output' (on a device's source/drain or a non-MOS terminal) or
    'input' (gates only, or nothing)."""
    driven = set()
    for _, nets, model in elements:
        if MOS.match(model or ""):
            driven.update((nets[0], nets[2]))
        else:
            driven.update(nets)
    return {p: "supply" if p in SUPPLIES else "output" if p in driven else "input" for p in pins}


def interface_order(role: Dict[str, str]) -> List[str]:
    """The library's port order for pins of the given roles."""
    ins = sorted(p for p, r in role.items() if r == "input")
    outs = sorted(p for p, r in role.items() if r == "output")
    return ins + outs + [s for s in SUPPLIES if role.get(s) == "supply"]


def order_faults(schematic_ports: Sequence[str], layout_pins: Sequence[str], elements=()) -> List[str]:
    """Why the schematic's subckt line is not the interface of the layout (empty when it is): the same pins, in
    the order interface_order() gives the layout's pins and their roles in the layout's extraction."""
    want = interface_order(roles(sorted(set(layout_pins)), elements))
    got = list(schematic_ports)
    if got == want:
        return []
    if sorted(got) != sorted(want):
        return [f"subckt ports {' '.join(got)} are not the layout's pins {' '.join(want)}"]
    moved = [f"{p} at {got.index(p) + 1} (interface: {want.index(p) + 1})" for p in want if got.index(p) != want.index(p)]
    return [f"subckt port order {' '.join(got)} is not the interface order {' '.join(want)} read from the layout "
            f"(docs/naming.md): {', '.join(moved)}"]


def file_faults(schematic: Path, top: str, layout_netlist: Path) -> List[str]:
    """order_faults() of a schematic file against a layout's extracted netlist file (both SPICE/CDL)."""
    ports, _ = subckt(Path(schematic).read_text(), top)
    pins, elements = subckt(Path(layout_netlist).read_text(), top)
    return order_faults(ports, pins, elements)
