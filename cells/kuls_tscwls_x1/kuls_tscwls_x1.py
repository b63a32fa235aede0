"""kuls_tscwls_x1: TSCWLS level shifter, drive 1 -- the cell's source of truth (Hdl21).

Sizes in um (w = total width over ng fingers). Export the netlists with
    build/venv-hdl21/bin/python -m kuls.circuits.export kuls_tscwls_x1
"""
from kuls.circuits.pieces import MosSize as S
from kuls.circuits.tscwls import TscwlsSizes, tscwls

CELL = "kuls_tscwls_x1"

SIZES = TscwlsSizes(
    MI1P=S(0.50, 0.13), MI1N=S(0.30, 0.13),
    MC1=S(1.00, 0.13), MC2=S(1.00, 0.13), MC6=S(1.00, 0.13),
    MC3=S(0.30, 0.13), MC4=S(0.30, 0.13), MC5=S(0.30, 0.13), MC7=S(0.30, 0.13),
    MB1P=S(0.50, 0.13), MB1N=S(0.30, 0.13),
    MB2P=S(1.12, 0.13, 2), MB2N=S(0.74, 0.13),
)


def module():
    return tscwls(CELL, SIZES)
