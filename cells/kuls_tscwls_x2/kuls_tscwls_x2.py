"""kuls_tscwls_x2: TSCWLS level shifter, drive 2 -- the cell's source of truth (Hdl21).

The same circuit and the same core, input stage and first buffer inverter as kuls_tscwls_x1 (its sizes, imported);
the output inverter MB2 is wider, so that into 200 fF it is no slower than x1 into 100 fF (the kit's _2 cells
against their _1; `python -m kuls.char.drive --cell kuls_tscwls_x2` measures it). MB1 stays: it drives MB2's gates
and MC5's, and the delay is set by the core at low VDDL.
Export the netlists with
    build/venv-hdl21/bin/python -m kuls.circuits.export kuls_tscwls_x2
"""
import dataclasses
import importlib.util
from pathlib import Path

from kuls.circuits.pieces import MosSize as S
from kuls.circuits.tscwls import tscwls

CELL = "kuls_tscwls_x2"


def _x1_sizes():
    src = Path(__file__).resolve().parents[1] / "kuls_tscwls_x1" / "kuls_tscwls_x1.py"
    spec = importlib.util.spec_from_file_location("kuls_cell_kuls_tscwls_x1_sizes", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.SIZES


# MB2: two fingers of 0.68 / 0.42 um (2.64 x x1's 0.515 / 0.315): into 200 fF it is then 0.65 % faster than x1 into
# 100 fF (reports/results/drive_kuls_tscwls_x2.json). Exactly 2 x was 0.5 % slower: MB1, kept, drives twice the
# gate; a wider MB1 was slower still (it loads VZ, which the core pulls at VDDL-level gate drive). A single 1.03 um
# finger leaves its gate contact no room under the PT row, against the VDD rail.
SIZES = dataclasses.replace(_x1_sizes(), MB2P=S(1.36, 0.13, 2), MB2N=S(0.84, 0.13, 2))


def module():
    return tscwls(CELL, SIZES)
