"""The interface order both LVS paths hold a schematic's subckt line against (kuls.signoff.ports, docs/naming.md
"Port order"), and the schematic damages that LVS alone must fail (kuls.layout.damage: swap_ports, resize,
past_tolerance). Pure functions: no tool runs here (tests/test_drc_lvs.py and tests/test_lvs_magic.py run them)."""
from __future__ import annotations

import itertools
from pathlib import Path

import pytest

from kuls.layout import damage
from kuls.layout.cdl import read_subckt
from kuls.signoff import ports

ROOT = Path(__file__).resolve().parents[1]
# a layout extraction in the kit LVS's own port order (not the interface's), and one of a cell with two inputs
LAYOUT = """.SUBCKT c VSS A VDDL VDD X
M$1 VSS \\$2 X VSS sg13_lv_nmos L=0.13u W=0.3u
M$2 VDD \\$2 X VDD sg13_lv_pmos L=0.13u W=0.3u
M$3 \\$2 A VSS VSS sg13_lv_nmos L=0.13u W=0.3u
M$4 \\$2 A VDDL VDDL sg13_lv_pmos L=0.13u W=0.3u
.ENDS
"""
TWO_IN = """.subckt g Y VSS EN VDD A
X0 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.13u
X1 n1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X3 Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
"""


def test_interface_order_from_the_layout_whatever_its_own_order():
    pins, el = read_subckt(LAYOUT, "c")
    assert pins == ["VSS", "A", "VDDL", "VDD", "X"]
    assert ports.roles(pins, el) == {"A": "input", "X": "output", "VDD": "supply", "VDDL": "supply", "VSS": "supply"}
    assert ports.order_faults(["A", "X", "VDD", "VDDL", "VSS"], pins, el) == []
    pins, el = read_subckt(TWO_IN, "g")
    assert ports.order_faults(["A", "EN", "Y", "VDD", "VSS"], pins, el) == []


@pytest.mark.parametrize("text,top,good", [(LAYOUT, "c", ["A", "X", "VDD", "VDDL", "VSS"]),
                                           (TWO_IN, "g", ["A", "EN", "Y", "VDD", "VSS"])])
def test_every_other_order_is_a_fault(text, top, good):
    """Each of the other 119 orders of the five ports (every exchange of two, signal or supply, among them) fails,
    and names the ports out of place."""
    pins, el = read_subckt(text, top)
    for perm in itertools.permutations(good):
        faults = ports.order_faults(list(perm), pins, el)
        if list(perm) == good:
            assert faults == []
        else:
            assert len(faults) == 1 and "is not the interface order" in faults[0], perm
            moved = [p for p, q in zip(perm, good) if p != q]
            assert all(f"{p} at" in faults[0] for p in moved), (perm, faults)


def test_a_missing_or_extra_port_is_a_fault():
    pins, el = read_subckt(LAYOUT, "c")
    assert "are not the layout's pins" in ports.order_faults(["A", "X", "VDD", "VSS"], pins, el)[0]
    assert "are not the layout's pins" in ports.order_faults(["A", "B", "X", "VDD", "VDDL", "VSS"], pins, el)[0]


def test_row_cell_supplies_only():
    assert ports.order_faults(["VDD", "VDDL", "VSS"], ["VSS", "VDD", "VDDL"]) == []
    assert ports.order_faults(["VDD", "VSS"], ["VSS", "VDD"]) == []
    assert ports.order_faults(["VSS", "VDDL", "VDD"], ["VSS", "VDD", "VDDL"])


@pytest.mark.parametrize("cell", ["kuls_tscwls_x1", "kuls_tscwls_x2", "kuls_wls_x1", "kuls_tap", "kuls_fill_x1",
                                  "kuls_fill_x2"])
def test_committed_schematics_are_in_interface_order(cell):
    """Every committed CDL and SPICE lists its ports in the interface order of its own devices (the Hdl21 port
    declaration order agrees with the rule)."""
    for ext in ("cdl", "spice"):
        pins, el = read_subckt((ROOT / "cells" / cell / f"{cell}.{ext}").read_text(), cell)
        assert ports.order_faults(pins, pins, el) == [], (cell, ext)


def test_swap_ports_exchanges_the_subckt_line_only():
    text = (ROOT / "cells/kuls_tscwls_x1/kuls_tscwls_x1.spice").read_text()
    new = damage.swap_ports(text, "kuls_tscwls_x1", "VDD", "VSS")
    assert read_subckt(new, "kuls_tscwls_x1")[0] == ["A", "X", "VSS", "VDDL", "VDD"]
    assert read_subckt(new, "kuls_tscwls_x1")[1] == read_subckt(text, "kuls_tscwls_x1")[1]
    with pytest.raises(damage.LayoutError):
        damage.swap_ports(text, "kuls_tscwls_x1", "A", "NOPE")


@pytest.mark.parametrize("value,tol,want", [
    (2.45, 0.01, {"low_within": 2.43, "low_past": 2.425, "high_within": 2.47, "high_past": 2.475}),
    (0.13, 0.01, {"low_within": 0.13, "low_past": 0.125, "high_within": 0.13, "high_past": 0.135}),
    (0.85, 0.0, {"low_within": 0.85, "low_past": 0.845, "high_within": 0.85, "high_past": 0.855}),
    (0.5, 0.01, {"low_within": 0.5, "low_past": None, "high_within": 0.5, "high_past": None}),  # 0.505: on it
])
def test_past_tolerance(value, tol, want):
    assert damage.past_tolerance(value, tol) == want


def test_resize_one_device_in_both_forms():
    for ext, dev in (("cdl", "MC4"), ("spice", "MC4")):
        text = (ROOT / f"cells/kuls_tscwls_x1/kuls_tscwls_x1.{ext}").read_text()
        assert damage.size(text, dev, "w") == 0.85 and damage.size(text, dev, "l") == 0.13
        new = damage.resize(text, dev, "w", 0.855)
        assert damage.size(new, dev, "w") == 0.855 and damage.size(new, dev, "l") == 0.13
        assert damage.size(new, "MC3", "w") == damage.size(text, "MC3", "w")
        assert sum(a != b for a, b in zip(text.splitlines(), new.splitlines())) == 1
