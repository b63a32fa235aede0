"""Stick diagram of kuls_tap, the double-height tap (docs/frame.md, "Tap policy"): no device, so no chain, gate or
route; the frame (kuls.layout.gen) draws everything from the rule table:

- the p-tap strip under each VSS rail (Activ, pSD, a contact every site pitch to the rail): the substrate on VSS;
- the n-tap strip under the VDD rail, inside the VDD NWell band, which runs on through the cell and beyond both
  edges like a kit cell's (``vdd_well="through"``): the VDD well on VDD;
- the rails and both VDDL stripes (not tied to each other here: the neighbours and the PDN tie them).

Two sites: in one site the p-tap's pSD (the strip plus its reach beyond both edges) would stay under the pSD.k
minimum area. No VDDL well: every shifter ties its own (docs/frame.md says why and what it would cost here).
"""
from kuls.sticks import Stick

STICK = Stick(
    cell="kuls_tap",
    chains=(),
    gates=(),
    routes=(),
    pins=(),
    width_sites=2,
    ties=("VSS", "VDD"),
    vdd_well="through",
)
