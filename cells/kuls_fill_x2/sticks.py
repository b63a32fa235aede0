"""Stick diagram of kuls_fill_x2, the double-height fill of 2 sites (docs/frame.md, "Tap policy"): no device, no
tie, so no chain, gate or route. The frame (kuls.layout.gen) draws the VSS and VDD rails, both VDDL stripes, the
VDD NWell band beyond both edges like a kit cell's (``vdd_well="through"``) and the band's pSD, so that rails,
stripes, well and implant run on from either neighbour to the other; no Activ (``ties=()``): the fill is tapless,
its well and substrate are tied by its neighbours.
"""
from kuls.sticks import Stick

STICK = Stick(
    cell="kuls_fill_x2",
    chains=(),
    gates=(),
    routes=(),
    pins=(),
    width_sites=2,
    ties=(),
    vdd_well="through",
)
