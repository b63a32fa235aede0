"""Stick diagram of kuls_tscwls_x2: kuls_tscwls_x1's (cells/kuls_tscwls_x1/sticks.py) with the output inverter MB2
in two fingers (the CDL gives ng = 2): X is the middle column between two supply columns (VDD | X | VDD above,
VSS | X | VSS below), so
- MB2's gate contact goes to the row gap over its left column: toward the rail it would cross the VDD column;
- no extra site: X's column is no longer the cell's last, so a router reaches X from Metal2 tracks inside the cell.
"""
import dataclasses
import importlib.util
from pathlib import Path

from kuls.sticks import Gate

_src = Path(__file__).resolve().parents[1] / "kuls_tscwls_x1" / "sticks.py"
_spec = importlib.util.spec_from_file_location("kuls_sticks_kuls_tscwls_x1", _src)
_x1 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_x1)

STICK = dataclasses.replace(
    _x1.STICK, cell="kuls_tscwls_x2", extra_sites=0,
    gates=tuple(Gate("MB2P", side="in", over="L") if g.device == "MB2P" else g for g in _x1.STICK.gates))
