"""The tap policy (docs/frame.md, "Tap policy") as data, and the figures it rests on, from the rule table.

``POLICY``: for each catalogue family (docs/catalogue.yaml) the bodies a cell of that family ties inside itself,
and to which supply: ``substrate`` (the supply its p-taps tie the substrate to, None: no p-tap) and ``wells``
(the supplies its NWells are tied to; every one of them has a well, every well is on one of them). A family with
neither is tapless. kuls.signoff.ties judges a cell's extraction against its family's entry, and each cell's
stick draws the ties its entry names (tests/test_row.py).

The figures (in um, or sites of the frame):
- ``lu_limits``: the kit's latch-up distances under their deck names;
- ``tap_gap_limit_um``: how far apart, edge to edge, the tie strips of two taps could be while any device Activ
  of a tapless cell between them stayed within reach of a tie (LU.a for P+ Activ in the VDD well, LU.b for N+
  Activ in the substrate): twice the smaller of the two. It binds no cell of the library: no cell with devices is
  tapless (POLICY), and a fill has no Activ for LU.a or LU.b to measure from;
- ``vddl_tie_cell_sites``: the width a separate cell would need to tie a VDDL well of its own (why every shifter
  ties its VDDL well itself).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Dict, Optional, Tuple

from kuls.layout import frame as F
from kuls.rules import Rules


@dataclass(frozen=True)
class Ties:
    substrate: Optional[str]      # supply the cell's p-taps tie the substrate to (None: no p-tap)
    wells: Tuple[str, ...]        # supplies the cell's NWells are tied to (empty: no n-tap)

    @property
    def tapless(self) -> bool:
        return self.substrate is None and not self.wells


# every level shifter: p-taps under both VSS rails, an n-tap under the VDD rail and one in its own VDDL well
SHIFTER = Ties("VSS", ("VDD", "VDDL"))
POLICY: Dict[str, Ties] = {
    "tscwls": SHIFTER,
    "tscwls_en": SHIFTER,
    "wls": SHIFTER,
    "cls": SHIFTER,
    "tap": Ties("VSS", ("VDD",)),
    "fill": Ties(None, ()),
}


def family_of(cell: str) -> str:
    """The cell's family, as docs/catalogue.yaml lists it."""
    from kuls.flow import catalogue

    for c in catalogue.load()["cells"]:
        if c["name"] == cell:
            return c["family"]
    raise KeyError(f"{cell} is not in docs/catalogue.yaml")


def policy(cell: str) -> Ties:
    fam = family_of(cell)
    if fam not in POLICY:
        raise KeyError(f"{cell}: no tap policy for family {fam!r} (kuls/layout/taps.py POLICY, docs/frame.md)")
    return POLICY[fam]


def lu_limits(R: Rules) -> Dict[str, float]:
    """The kit's latch-up rules (um): LU.a P+ Activ in an NWell to an n-tie of that well, LU.b N+ Activ to a
    substrate tie (in the kit's table, not coded in its deck), LU.c/LU.c1 and LU.d/LU.d1 the most an (abutted)
    NWell / substrate tie's Activ may extend beyond its contacts."""
    return {name: R[name] for name in ("LU.a", "LU.b", "LU.c", "LU.c1", "LU.d", "LU.d1")}


def tap_gap_limit_um(R: Rules) -> float:
    """Edge-to-edge distance of two taps' tie strips within which every point between them is within LU.a of the
    n-tie (along the VDD well band) and within LU.b of a p-tie."""
    return 2 * min(R.LU_a, R.LU_b)


def tie_contact_reach_um(R: Rules) -> float:
    """A bound on how far a frame tie strip's Activ extends beyond its nearest contact (LU.c/d/c1/d1 limit it):
    the contacts stand every site pitch at (k + 1/2) * pitch, the first one Cnt.c inside the strip's end, so no
    part of the strip lies more than one pitch plus Cnt.c from a contact."""
    return F.TAP_CONT_PITCH + R.Cnt_c


def vddl_tie_cell_sites(R: Rules) -> int:
    """Sites of a separate cell that ties a VDDL well: its VDDL well keeps NW.b1 from the VDD wells reaching
    KIT_NW_REACH into it from both neighbours, and is wide enough for NW.a and for an n-tie (one contact in Activ,
    Cnt.c around it) enclosed by NW.e on both sides."""
    tie = R.Cnt_a + 2 * R.Cnt_c
    well = max(R.NW_a, tie + 2 * R.NW_e)
    width = 2 * (F.KIT_NW_REACH + R.NW_b1) + well
    return math.ceil(round(width / F.SITE_W, 6))


def main() -> int:
    """Print the policy and its figures (docs/frame.md, "Tap policy", quotes them)."""
    from kuls.rules import load_rules

    R = load_rules()
    for fam, t in POLICY.items():
        print(f"{fam:<10} substrate on {t.substrate or '-'}, wells on {', '.join(t.wells) or '-'}"
              f"{'  (tapless)' if t.tapless else ''}")
    for name, v in lu_limits(R).items():
        print(f"{name:<6} {v:.2f} um")
    print(f"tap_gap_limit_um     {tap_gap_limit_um(R):.2f} um")
    print(f"tie_contact_reach_um {tie_contact_reach_um(R):.2f} um")
    print(f"vddl_tie_cell_sites  {vddl_tie_cell_sites(R)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
