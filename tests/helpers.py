"""Small helpers shared by the tests."""
from __future__ import annotations

import ast
from pathlib import Path

import numpy as np


def imported_modules(path: Path) -> set:
    """Every module a Python file imports (relative imports keep their leading dots)."""
    mods = set()
    for node in ast.walk(ast.parse(Path(path).read_text())):
        if isinstance(node, ast.Import):
            mods.update(a.name for a in node.names)
        elif isinstance(node, ast.ImportFrom):
            mods.add(("." * node.level) + (node.module or ""))
    return mods


def synthetic(s: BenchSetup, d_rise: float, d_fall: float, i_vdd: float, i_vddl: float, edge: float = 1e-9):
    """A as the bench's PULSE, X an ideal 0..VDD copy delayed by d_rise/d_fall (edges `edge`), constant currents."""
    T = s.period_s
    t = np.arange(0.0, s.tstop + 1e-12, 0.05e-9)
    ph = t - s.td_s
    k = np.floor(ph / T)
    u = ph - k * T  # time within a period
    tr = s.edge_s
    a = np.where(ph < 0, 0.0, np.clip(np.minimum(u / tr, (T / 2 + tr - u) / tr), 0, 1)) * s.vddl
    # X: rises edge-long ramp centred at A's 50 % rise + d_rise, falls centred at A's 50 % fall + d_fall
    r50, f50 = tr / 2 + d_rise, T / 2 + tr / 2 + d_fall
    x = np.where(ph < 0, 0.0, np.clip(np.minimum((u - r50) / edge + 0.5, (f50 - u) / edge + 0.5), 0, 1)) * s.vdd
    return {"time": t, "v(a)": a, "v(x)": x, "i(vdd)": np.full_like(t, i_vdd), "i(vddl)": np.full_like(t, i_vddl)}


def synthetic_char() -> dict:
    """A small shifter characterisation (kuls.char.liberty_char's char.json shape), for the Liberty writer."""
    return {"cell": "kuls_t", "corner": "typ", "process": "mos_tt", "temp": 27.0, "vdd": 1.2, "vddl": 0.4,
            "netlist_kind": "schematic", "netlist_name": "t.spice", "index_slew_ns": [0.5, 6.0],
            "index_load_ff": [2.0, 100.0], "area_um2": 72.576,
            "cell_rise": [[1.5, 2.5], [3.5, 4.5]], "cell_fall": [[5.0, 6.0], [7.0, 8.0]],
            "rise_transition": [[0.02, 0.5], [0.021, 0.51]], "fall_transition": [[0.1, 0.4], [0.11, 0.41]],
            "energy_fj": {"VDD": {"rise": [[60.0, 61.0], [62.0, 63.0]], "fall": [[20.0, 21.0], [22.0, 23.0]]},
                          "VDDL": {"rise": [[-0.2, -0.21], [-0.22, -0.23]], "fall": [[3.0, 3.1], [3.2, 3.3]]}},
            "cap_ff": {"rise": 15.0, "fall": 15.1},
            "leakage_nw": {"VDD": {"A": 1.05, "!A": 0.12}, "VDDL": {"A": 0.026, "!A": 0.014}},
            "input_voltage_range_v": [0.21, 0.6], "input_voltage_range_source": "synthetic"}


def orders(xs: list) -> dict[str, list]:
    """The same values ascending, descending, and with the least and the greatest both in the middle."""
    asc = sorted(xs)
    mid = asc[1:-1]
    half = len(mid) // 2
    middle = mid[:half] + [asc[-1], asc[0]] + mid[half:]
    assert middle[0] != asc[0] and middle[-1] != asc[-1] and middle[0] != asc[-1] and middle[-1] != asc[0]
    return {"ascending": asc, "descending": asc[::-1], "extremes in the middle": middle}
