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
