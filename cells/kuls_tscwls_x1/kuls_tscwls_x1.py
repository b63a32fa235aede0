"""kuls_tscwls_x1: TSCWLS level shifter, drive 1 -- the cell's source of truth (Hdl21).

Sizes in um (w = total width over ng fingers): the best candidate (c0403) of the seeded search `make sizing`
(cells/kuls_tscwls_x1/search.yaml, reports/sizing_kuls_tscwls_x1.md), with MC7 0.18/0.3 -> 0.30/0.13 and
MB1P 0.15 -> 0.30 um: the same lowest VDDL at all three corners on the schematic (within 5 mV), and fingers as
wide as a contact (a narrower one needs a dogbone, 0.06 um more pitch each) save the PT row one site; MC3
0.435 -> 0.35 um and MCK added for the static power (below).
Export the netlists with
    build/venv-hdl21/bin/python -m kuls.circuits.export kuls_tscwls_x1
"""
from kuls.circuits.pieces import MosSize as S
from kuls.circuits.tscwls import TscwlsSizes, tscwls

CELL = "kuls_tscwls_x1"

SIZES = TscwlsSizes(
    # VDDL input buffer A -> VINB (MI1) -> VIN (MI2): the PMOS pull-ups work in sub-threshold and set both
    # edges' delay at low VDDL (two fingers of MI1P, one of MI2P: the VDDL well's width); the NMOS are long
    # (at a VDDL-level gate, L = 0.3..0.5 conducts 20..50x more than L = 0.13 at mos_sf -25 C)
    MI1P=S(2.45, 0.13, 2), MI1N=S(1.30, 0.30, 2),
    MI2P=S(1.10, 0.13), MI2N=S(0.15, 0.50),
    # VDDL-gated pull-downs of the core: MC1 feeds the mirror, MC2 pulls VC, MC6 pulls VZ
    MC1=S(0.53, 0.30), MC2=S(0.585, 0.50), MC6=S(0.415, 0.50),
    # mirror MC3 (diode) : MC4 = 0.35 : 0.85, MC5 the series switch gated by VOB
    MC3=S(0.35, 0.13), MC4=S(0.85, 0.13), MC5=S(0.40, 0.13),
    # second-stage pull-up, turned off by the mirror before MC6 pulls VZ down
    MC7=S(0.30, 0.13),
    # VC's keeper while A is low: an off NMOS from VM to VN, as long as MC2 so that its leakage (x the mirror's
    # gain) tracks MC2's (kuls/circuits/tscwls.py says why); 1.0 um x gain 2.4 holds VC with a margin of about 4
    # (0.75 um x 1.95 left VC at 0.86 V and 57 nW in 1 of 200 local-mismatch samples at VDDL 0.3 V)
    MCK=S(1.00, 0.50, 2),
    # output buffer: MB1 gives VOB (MC5's gate), MB2 drives X (100 fF in the bench)
    MB1P=S(0.30, 0.13), MB1N=S(0.23, 0.13),
    MB2P=S(0.515, 0.13), MB2N=S(0.315, 0.13),
)


def module():
    return tscwls(CELL, SIZES)
