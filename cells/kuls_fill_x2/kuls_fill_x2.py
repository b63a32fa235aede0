"""kuls_fill_x2: double-height fill, 2 sites (docs/frame.md, "Tap policy") -- the cell's source of truth (Hdl21):
supply ports VDD VDDL VSS and no device (kuls/circuits/row.py says why a tie is not a device).
Export the netlists with
    build/venv-hdl21/bin/python -m kuls.circuits.export kuls_fill_x2
"""
from kuls.circuits.row import row_module

CELL = "kuls_fill_x2"


def module():
    return row_module(CELL, "fill")
