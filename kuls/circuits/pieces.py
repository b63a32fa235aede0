"""Reusable Hdl21 pieces for the KULS level shifters (TSCWLS now; WLS, CLS baselines and x2/x4 later).

Every piece adds *flat* devices to a module under caller-given names, so that the device names of a cell
(MI1P, MC1, MB2N, ...) survive into the SPICE/CDL netlists unchanged (no hierarchy, no name mangling).

Sizes are `MosSize(w, l, ng)` in micrometres, with `w` the TOTAL width over all `ng` fingers (the kit's
CDL convention and the sg13_lv_* model's: each finger is w/ng wide).
"""
from __future__ import annotations

from dataclasses import dataclass
from decimal import Decimal

import hdl21 as h
from hdl21.prefix import MICRO

NMOS, PMOS = "n", "p"

# Layout constraints of the KULS cells: finger width, finger count, length, in um. A finger is at most as wide
# as the frame's device rows are high (docs/frame.md: NMOS rows 0.48..1.44, PMOS rows 2.06..3.42).
FINGER_W_MIN = Decimal("0.15")
FINGER_W_MAX = {NMOS: Decimal("0.96"), PMOS: Decimal("1.36")}
NG_MAX = 4
L_MIN, L_MAX = Decimal("0.13"), Decimal("1.0")
GRID = Decimal("0.005")  # kit manufacturing grid, um


@dataclass(frozen=True)
class MosSize:
    """One device's size: total width w (um, all fingers), length l (um), number of fingers ng."""

    w: float
    l: float
    ng: int = 1

    @property
    def wd(self) -> Decimal:
        return Decimal(str(self.w))

    @property
    def ld(self) -> Decimal:
        return Decimal(str(self.l))

    @property
    def finger_w(self) -> Decimal:
        return self.wd / self.ng

    def check(self, kind: str, name: str = "") -> None:
        """Raise ValueError if the size breaks the cell's layout constraints."""
        what = f"{name or 'device'} ({kind}mos w={self.w} l={self.l} ng={self.ng})"
        if not (isinstance(self.ng, int) and 1 <= self.ng <= NG_MAX):
            raise ValueError(f"{what}: ng must be an integer 1..{NG_MAX}")
        fw = self.finger_w
        if not (FINGER_W_MIN <= fw <= FINGER_W_MAX[kind]):
            raise ValueError(f"{what}: finger width {fw} outside {FINGER_W_MIN}..{FINGER_W_MAX[kind]} um")
        if not (L_MIN <= self.ld <= L_MAX):
            raise ValueError(f"{what}: l outside {L_MIN}..{L_MAX} um")
        for v in (fw, self.ld):
            if v % GRID:
                raise ValueError(f"{what}: {v} um is off the {GRID} um grid")


def _um(x: Decimal) -> h.Prefixed:
    # Exact decimal micrometres: Hdl21 then prints e.g. w='0.74u' (plain floats would be read as metres).
    return h.Prefixed(number=x.normalize(), prefix=MICRO)


def mos(kind: str, size: MosSize, name: str = "") -> h.Instantiable:
    """A core (sg13_lv_*) MOS primitive of the given size; ihp_hdl21.compile maps it to the kit device."""
    size.check(kind, name)
    tp = h.MosType.NMOS if kind == NMOS else h.MosType.PMOS
    return h.Mos(tp=tp, family=h.MosFamily.CORE, w=_um(size.wd), l=_um(size.ld), nf=size.ng, mult=1)


def add_mos(m: h.Module, name: str, kind: str, size: MosSize, *, d, g, s, b) -> h.Instance:
    """Add one device named `name` to module `m` (flat)."""
    return m.add(mos(kind, size, name)(d=d, g=g, s=s, b=b), name=name)


def add_inverter(m: h.Module, pname: str, nname: str, p: MosSize, n: MosSize, *, inp, out, vdd, vss,
                 pbulk=None, nbulk=None) -> None:
    """A static CMOS inverter inp -> out on supply vdd/vss (PMOS bulk = vdd, NMOS bulk = vss unless given)."""
    add_mos(m, pname, PMOS, p, d=out, g=inp, s=vdd, b=vdd if pbulk is None else pbulk)
    add_mos(m, nname, NMOS, n, d=out, g=inp, s=vss, b=vss if nbulk is None else nbulk)


def level_shifter_module(name: str) -> h.Module:
    """An empty module with the KULS level-shifter ports in the fixed subckt order A X VDD VDDL VSS.

    A: input (VDDL domain), X: output (VDD domain, X follows A), VDD: high supply, VDDL: low supply, VSS.
    """
    m = h.Module(name=name)
    m.A = h.Input(desc="data input, VDDL domain")
    m.X = h.Output(desc="data output, VDD domain, X follows A")
    m.VDD = h.Inout(desc="high supply")
    m.VDDL = h.Inout(desc="low supply (input domain)")
    m.VSS = h.Inout(desc="ground")
    return m


PORT_ORDER = ("A", "X", "VDD", "VDDL", "VSS")


def add_input_inverter(m: h.Module, p: MosSize, n: MosSize, *, out, prefix: str = "MI1") -> None:
    """Input inverter on VDDL: A -> out (VINB). The PMOS bulk is VDDL (own NWell)."""
    add_inverter(m, prefix + "P", prefix + "N", p, n, inp=m.A, out=out, vdd=m.VDDL, vss=m.VSS)


def add_output_buffer(m: h.Module, b1p: MosSize, b1n: MosSize, b2p: MosSize, b2n: MosSize, *,
                      inp, mid) -> None:
    """Two VDD inverters inp -> mid (MB1P/MB1N) -> X (MB2P/MB2N); `mid` is the inverted stage output."""
    add_inverter(m, "MB1P", "MB1N", b1p, b1n, inp=inp, out=mid, vdd=m.VDD, vss=m.VSS)
    add_inverter(m, "MB2P", "MB2N", b2p, b2n, inp=mid, out=m.X, vdd=m.VDD, vss=m.VSS)
