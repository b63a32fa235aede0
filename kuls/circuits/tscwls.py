"""TSCWLS: two-stage controlled Wilson current-mirror level shifter (the paper's Fig. 2(c) + output buffer).

Topology (device names and nets fixed by the KULS brief; d g s b):
  MI1P p VINB A    VDDL VDDL    MI1N n VINB A    VSS VSS     input inverter on VDDL
  MI2P p VIN  VINB VDDL VDDL    MI2N n VIN  VINB VSS VSS     second VDDL inverter: VIN, the paper's buffered input
  MC1  n VN   VINB VSS  VSS     MC2  n VC   VIN  VSS VSS
  MC3  p VM   VM   VDD  VDD     MC4  p VC   VM   VDD VDD     mirror, MC3 diode-connected
  MC5  p VN   VOB  VM   VDD                                 series device gated by VOB
  MC6  n VZ   VINB VSS  VSS     MC7  p VZ   VC   VDD VDD     second stage
  MCK  n VM   VSS  VN   VSS                                 leak keeper of VC (added, see below)
  MB1P/MB1N inverter VZ -> VOB, MB2P/MB2N inverter VOB -> X  (on VDD)
Ports: A X VDD VDDL VSS.

Why MC2 takes VIN (A through two VDDL inverters) and not A itself: the falling input reaches the core only after
VINB has been pulled up by MI1P, a PMOS in sub-threshold on VDDL; the rising input reached MC2 at once. The two
edges' delays then differ by that PMOS stage, whose strength against the NMOS changes by orders of magnitude
between mos_sf cold and mos_ss, so no sizing kept the duty within 0.45..0.55 at every corner near 0.3 V. With
MI2P on the rising path each edge passes one VDDL PMOS pull-up and VDDL-gated NMOS: the delays track over corners.

Why MCK (an NMOS held off, gate at VSS, from VM to VN): while A is low VC only floats (MC2 off, MC5 off so the
mirror carries no current) and MC2's off-current, large for the long NMOS the low VDDL needs, pulled it down in
about 0.1 s; MC7 then turned on against MC6 and the cell drew 5.8 uW (mos_tt, VDDL 0.4 V). MCK leaks from VM
into VN, which MC1 holds at VSS while A is low, so the mirror copies an NMOS off-current of the same length into
VC: it tracks MC2's leakage over process and temperature and holds VC high. While A is high MC5 is on, VM = VN
and MCK carries nothing.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

import hdl21 as h

from .pieces import (NMOS, PMOS, MosSize, add_input_inverter, add_inverter, add_mos, add_output_buffer,
                     level_shifter_module)

# devices beyond the paper's Fig. 2(c) core and its input inverter / output buffer, each with the figure that needs
# it (a plain literal: the datasheet reads it without importing Hdl21)
ADDED = {
    "MI2P": "second VDDL inverter (with MI2N): MC2 takes VIN = A buffered twice, so that both edges pass one VDDL "
            "PMOS pull-up and the duty stays within 0.45..0.55 at every corner near VDDL 0.3 V",
    "MI2N": "second VDDL inverter's NMOS (see MI2P)",
    "MCK": "VC's leak keeper while A is low (off NMOS VM -> VN, as long as MC2): without it VC drooped in a long "
           "A-low hold and the cell drew 5.8 uW at mos_tt, VDDL 0.4 V",
}

KINDS = {"MI1P": PMOS, "MI1N": NMOS, "MI2P": PMOS, "MI2N": NMOS, "MC1": NMOS, "MC2": NMOS, "MC3": PMOS,
         "MC4": PMOS, "MC5": PMOS, "MC6": NMOS, "MCK": NMOS, "MC7": PMOS, "MB1P": PMOS, "MB1N": NMOS, "MB2P": PMOS, "MB2N": NMOS}


@dataclass(frozen=True)
class TscwlsSizes:
    """Device sizes of one TSCWLS drive (um; w is the total width over ng fingers)."""

    MI1P: MosSize
    MI1N: MosSize
    MI2P: MosSize
    MI2N: MosSize
    MC1: MosSize
    MC2: MosSize
    MC3: MosSize
    MC4: MosSize
    MC5: MosSize
    MC6: MosSize
    MC7: MosSize
    MCK: MosSize
    MB1P: MosSize
    MB1N: MosSize
    MB2P: MosSize
    MB2N: MosSize

    def items(self):
        return [(f.name, getattr(self, f.name)) for f in fields(self)]

    def check(self) -> None:
        for name, size in self.items():
            size.check(KINDS[name], name)


def tscwls(name: str, s: TscwlsSizes) -> h.Module:
    """Build the flat TSCWLS module `name` with sizes `s` (generic primitives; compile with ihp_hdl21)."""
    s.check()
    m = level_shifter_module(name)
    for net in ("VINB", "VIN", "VM", "VN", "VC", "VZ", "VOB"):
        setattr(m, net, h.Signal())
    add_input_inverter(m, s.MI1P, s.MI1N, out=m.VINB)
    add_inverter(m, "MI2P", "MI2N", s.MI2P, s.MI2N, inp=m.VINB, out=m.VIN, vdd=m.VDDL, vss=m.VSS)
    add_mos(m, "MC1", NMOS, s.MC1, d=m.VN, g=m.VINB, s=m.VSS, b=m.VSS)
    add_mos(m, "MC2", NMOS, s.MC2, d=m.VC, g=m.VIN, s=m.VSS, b=m.VSS)
    add_mos(m, "MC3", PMOS, s.MC3, d=m.VM, g=m.VM, s=m.VDD, b=m.VDD)
    add_mos(m, "MC4", PMOS, s.MC4, d=m.VC, g=m.VM, s=m.VDD, b=m.VDD)
    add_mos(m, "MC5", PMOS, s.MC5, d=m.VN, g=m.VOB, s=m.VM, b=m.VDD)
    add_mos(m, "MC6", NMOS, s.MC6, d=m.VZ, g=m.VINB, s=m.VSS, b=m.VSS)
    add_mos(m, "MC7", PMOS, s.MC7, d=m.VZ, g=m.VC, s=m.VDD, b=m.VDD)
    add_mos(m, "MCK", NMOS, s.MCK, d=m.VM, g=m.VSS, s=m.VN, b=m.VSS)
    add_output_buffer(m, s.MB1P, s.MB1N, s.MB2P, s.MB2N, inp=m.VZ, mid=m.VOB)
    return m
