"""kuls_tscwls_x1: TSCWLS level shifter, drive 1 -- the cell's source of truth (Hdl21).

Sizes in um (w = total width over ng fingers), from the seeded search `make sizing` (cells/kuls_tscwls_x1/
search.yaml, report reports/sizing_kuls_tscwls_x1.md). Export the netlists with
    build/venv-hdl21/bin/python -m kuls.circuits.export kuls_tscwls_x1
"""
from kuls.circuits.pieces import MosSize as S
from kuls.circuits.tscwls import TscwlsSizes, tscwls

CELL = "kuls_tscwls_x1"

SIZES = TscwlsSizes(
    MI1P=S(1.36, 0.13), MI1N=S(1.36, 0.30, 2),
    MI2P=S(1.10, 0.13), MI2N=S(0.30, 0.50),
    MC1=S(0.605, 0.30), MC2=S(0.795, 0.50), MC6=S(0.415, 0.50),
    MC3=S(0.435, 0.13), MC4=S(0.85, 0.13), MC5=S(0.60, 0.13),
    MC7=S(0.21, 0.30),
    MB1P=S(0.185, 0.13), MB1N=S(0.23, 0.13),
    MB2P=S(0.515, 0.13), MB2N=S(0.315, 0.13),
)


def module():
    return tscwls(CELL, SIZES)
