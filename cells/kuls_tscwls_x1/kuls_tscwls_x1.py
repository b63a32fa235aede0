"""kuls_tscwls_x1: TSCWLS level shifter, drive 1 -- the cell's source of truth (Hdl21).

Sizes in um (w = total width over ng fingers). Export the netlists with
    build/venv-hdl21/bin/python -m kuls.circuits.export kuls_tscwls_x1
"""
from kuls.circuits.pieces import MosSize as S
from kuls.circuits.tscwls import TscwlsSizes, tscwls

CELL = "kuls_tscwls_x1"

SIZES = TscwlsSizes(
    # input inverter on VDDL (sub-threshold at 0.4 V): wide (3 fingers of 1.0 um), so that VINB falls before
    # the VDD-domain feedback (VOB -> MC5) re-opens the mirror while A is already high (else X glitches)
    MI1P=S(3.00, 0.13, 3), MI1N=S(3.00, 0.13, 3),
    # pull-downs driven by VDDL-level gates
    MC1=S(1.00, 0.13), MC2=S(1.00, 0.13), MC6=S(2.00, 0.13, 2),
    # mirror MC3 (diode) : MC4 = 0.2 : 1.5 (gain 7.5) charges VC fast on the falling input; MC5 series switch
    MC3=S(0.20, 0.13), MC4=S(1.50, 0.13, 2), MC5=S(0.30, 0.13),
    # second-stage pull-up: narrow and long, so MC6 (VDDL gate) wins the contention at low VDDL
    MC7=S(0.15, 1.00),
    # buffer: MB1N weak (long) delays VOB's fall, i.e. MC5 turning on, until VINB has fallen (no X glitch
    # at slow-N/fast-P, cold); MB1P small (it only drives MB2 and MC5);
    # MB2 like the kit's inv_1 with P capped at one 1.0 um finger
    MB1P=S(0.30, 0.13), MB1N=S(0.15, 1.00),
    MB2P=S(1.00, 0.13), MB2N=S(0.74, 0.13),
)


def module():
    return tscwls(CELL, SIZES)
