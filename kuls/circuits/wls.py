"""WLS: the Wilson current-mirror level shifter of the paper's Fig. 2(b), the reference TSCWLS is measured against.

Topology (d g s b), the five-device core MW1-MW5 between the same VDDL input stage and VDD output buffer as TSCWLS:
  MI1P p VINB A    VDDL VDDL    MI1N n VINB A    VSS VSS     input inverter on VDDL
  MI2P p VIN  VINB VDDL VDDL    MI2N n VIN  VINB VSS VSS     second VDDL inverter: VIN, the paper's input
  MW1  n VN   VIN  VSS  VSS                                 left branch, on while A is high
  MW5  p VN   VZ   VA   VDD                                 series device gated by the stage output VZ
  MW3  p VA   VA   VDD  VDD     MW4  p VZ   VA   VDD VDD     mirror, MW3 diode-connected
  MW2  n VZ   VINB VSS  VSS                                 pulls VZ down while A is low
  MB1P/MB1N inverter VZ -> VOB, MB2P/MB2N inverter VOB -> X  (on VDD)
Ports: A X VDD VDDL VSS.

The paper's negative feedback is MW5's gate on VZ: as VZ rises MW5 turns off and the mirror's current, which
charges VZ, falls with it (the slow rise TSCWLS removes by gating its series device from the buffer instead).
MI2 is TSCWLS's second VDDL inverter (kuls/circuits/tscwls.py says why both edges pass one VDDL PMOS pull-up):
the two cells share their input and output stages, so that the comparison measures the cores.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

import hdl21 as h

from .pieces import NMOS, PMOS, MosSize, add_input_inverter, add_inverter, add_mos, add_output_buffer, \
    level_shifter_module

# devices beyond the paper's Fig. 2(b) core, its input inverter and output buffer (read by the datasheet)
ADDED = {
    "MI2P": "second VDDL inverter (with MI2N), shared with TSCWLS: MW1 takes VIN = A buffered twice, so that both "
            "edges pass one VDDL PMOS pull-up",
    "MI2N": "second VDDL inverter's NMOS (see MI2P)",
}

KINDS = {"MI1P": PMOS, "MI1N": NMOS, "MI2P": PMOS, "MI2N": NMOS, "MW1": NMOS, "MW2": NMOS, "MW3": PMOS,
         "MW4": PMOS, "MW5": PMOS, "MB1P": PMOS, "MB1N": NMOS, "MB2P": PMOS, "MB2N": NMOS}


@dataclass(frozen=True)
class WlsSizes:
    """Device sizes of one WLS drive (um; w is the total width over ng fingers)."""

    MI1P: MosSize
    MI1N: MosSize
    MI2P: MosSize
    MI2N: MosSize
    MW1: MosSize
    MW2: MosSize
    MW3: MosSize
    MW4: MosSize
    MW5: MosSize
    MB1P: MosSize
    MB1N: MosSize
    MB2P: MosSize
    MB2N: MosSize

    def items(self):
        return [(f.name, getattr(self, f.name)) for f in fields(self)]

    def check(self) -> None:
        for name, size in self.items():
            size.check(KINDS[name], name)


def wls(name: str, s: WlsSizes) -> h.Module:
    """Build the flat WLS module `name` with sizes `s` (generic primitives; compile with ihp_hdl21)."""
    s.check()
    m = level_shifter_module(name)
    for net in ("VINB", "VIN", "VN", "VA", "VZ", "VOB"):
        setattr(m, net, h.Signal())
    add_input_inverter(m, s.MI1P, s.MI1N, out=m.VINB)
    add_inverter(m, "MI2P", "MI2N", s.MI2P, s.MI2N, inp=m.VINB, out=m.VIN, vdd=m.VDDL, vss=m.VSS)
    add_mos(m, "MW1", NMOS, s.MW1, d=m.VN, g=m.VIN, s=m.VSS, b=m.VSS)
    add_mos(m, "MW2", NMOS, s.MW2, d=m.VZ, g=m.VINB, s=m.VSS, b=m.VSS)
    add_mos(m, "MW3", PMOS, s.MW3, d=m.VA, g=m.VA, s=m.VDD, b=m.VDD)
    add_mos(m, "MW4", PMOS, s.MW4, d=m.VZ, g=m.VA, s=m.VDD, b=m.VDD)
    add_mos(m, "MW5", PMOS, s.MW5, d=m.VN, g=m.VZ, s=m.VA, b=m.VDD)
    add_output_buffer(m, s.MB1P, s.MB1N, s.MB2P, s.MB2N, inp=m.VZ, mid=m.VOB)
    return m
