"""Damaged view generators: the faults a contributor could put into kuls.views.lef / kuls.views.verilog, each as a
context manager that patches the writer module in place (the generator, not the committed file). Under the patch
the view is rebuilt as `make lef` / `make views` would and the checks run; the regeneration comparison passes
(the fault is in both files), so only the independent readings (kuls.signoff.lefindep, kuls.signoff.vfunc) can
catch it. tests/test_lef.py and tests/test_liberty.py use them; each names the check that must catch it.
"""
from __future__ import annotations

import contextlib

from kuls.views import lef as lefw
from kuls.views import verilog


@contextlib.contextmanager
def _patched(module, name, value):
    old = getattr(module, name)
    setattr(module, name, value)
    try:
        yield
    finally:
        setattr(module, name, old)


def _obs_without_nonrect(gds, cell, directions=None, _orig=lefw.extract):
    """The writer keeping only OBS polygons that are plain rectangles (an L- or T-shaped wire vanishes)."""
    import klayout.db as db
    m = _orig(gds, cell, directions)
    for lay, rects in list(m.obs.items()):
        reg = db.Region()
        for r in rects:
            reg.insert(db.Box(*r))
        keep = [p.bbox() for p in reg.merged().each() if p.is_box()]
        m.obs[lay] = sorted(((b.left, b.bottom, b.right, b.top) for b in keep), key=lambda r: (r[1], r[0], r[3], r[2]))
        if not m.obs[lay]:
            del m.obs[lay]
    return m


def _antenna_scaled(k_gate, k_diff, swap=False, _orig=lefw.antenna):
    def f(ly, c, L, pin_names):
        res = _orig(ly, c, L, pin_names)
        return {n: ((d, g) if swap else (g * k_gate, d * k_diff)) for n, (g, d) in res.items()}
    return f


LEF = {
    # (patch, the check that must catch it)
    "obs_drop_nonrect": (lambda: _patched(lefw, "extract", _obs_without_nonrect), "obs_cover"),
    "obs_drop_via1": (lambda: _patched(lefw, "OBS_ORDER", [x for x in lefw.OBS_ORDER if x != "Via1"]), "obs_cover"),
    "direction_by_name_lost": (lambda: _patched(lefw, "OUTPUT_PINS", set()), "schematic"),
    "use_vss_power": (lambda: _patched(lefw, "POWER_PINS", {**lefw.POWER_PINS, "VSS": ("POWER", "ABUTMENT")}),
                      "schematic"),
    "antenna_dbu_not_squared": (lambda: _patched(lefw, "antenna", _antenna_scaled(1000.0, 1000.0)), "antenna"),
    "antenna_gate_x2": (lambda: _patched(lefw, "antenna", _antenna_scaled(2.0, 1.0)), "antenna"),
    "antenna_gate_diff_swapped": (lambda: _patched(lefw, "antenna", _antenna_scaled(1, 1, swap=True)), "antenna"),
}


def _verilog_text_fault(old: str, new: str, _orig=verilog.write_verilog):
    def f(*a, **k):
        text = _orig(*a, **k)
        assert old in text, old
        return text.replace(old, new)
    return f


VERILOG = {
    "inverting": lambda: _patched(verilog, "write_verilog", _verilog_text_fault("buf (X, A);", "not (X, A);")),
    "stuck_high": lambda: _patched(verilog, "write_verilog", _verilog_text_fault("buf (X, A);", "buf (X, 1'b1);")),
    # wrong only in the power-aware form (USE_POWER_PINS): X driven from the VSS port instead of A
    "powered_stuck_vss": lambda: _patched(verilog, "write_verilog", _verilog_text_fault(
        "  buf (X, A);", "`ifdef USE_POWER_PINS\n  buf (X, VSS);\n`else\n  buf (X, A);\n`endif")),
}
