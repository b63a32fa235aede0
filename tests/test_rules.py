"""Rule table (kuls.rules): values and layers come from the kit's deck; unknown kit / rule fail clearly."""
from __future__ import annotations

import ast
import json
import os
from pathlib import Path

import pytest

from kuls.rules import UnknownKit, UnknownRule, load_rules

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"


@pytest.fixture(scope="module")
def R():
    return load_rules()


def test_values_are_the_decks(R):
    raw = json.loads((DECKS / "sg13g2_tech_default.json").read_text())["drc_rules"]
    for name in ("Cnt_a", "Cnt_b", "Cnt_c", "Gat_b", "M1_b", "NW_b1", "pSD_j", "Act_b", "V1_a", "Mn_a"):
        assert R[name] == pytest.approx(float(raw[name]))
    assert R.Cnt_a == R["Cnt.a"] == R["Cnt_a"]
    assert R.nm("M1_b") == round(float(raw["M1_b"]) * 1000)


def test_deck_coded_rule_read_from_its_file(R):
    # M2.d's value is written in the maximal deck's rule message, not in the json
    text = (DECKS / "sg13g2_maximal.drc").read_text()
    assert '"M2.d"' in text
    assert R.M2_d > 0 and R.source("M2_d").endswith("sg13g2_maximal.drc")
    assert str(R.M2_d) in text or f"{R.M2_d:.3f}" in text


def test_layers_from_layers_def_and_map(R):
    L = R.layers
    assert L["Activ"] == (1, 0)
    assert L["GatPoly"] == (5, 0)
    assert L["Cont"] == (6, 0)
    assert L["pSD"] == (14, 0)
    assert L["NWell"] == (31, 0)
    assert L["Metal1"] == (8, 0)
    assert L["Metal1.pin"] == (8, 2)
    assert L["Metal1.text"] == (8, 25)
    assert L["Metal3.pin"] == (30, 2)
    assert L["Via2"] == (29, 0)
    assert L["prBoundary.bnd"] == (189, 4)


def test_unknown_kit_named_in_error():
    with pytest.raises(UnknownKit) as e:
        load_rules(kit="nokit")
    assert "nokit" in str(e.value)


def test_unknown_rule_and_layer(R):
    with pytest.raises(UnknownRule) as e:
        R["Foo_q"]
    assert "Foo_q" in str(e.value)
    with pytest.raises(AttributeError):
        R.Foo_q
    with pytest.raises(UnknownRule):
        R.layers["NoSuchLayer"]


def test_no_rule_literals_in_the_generator():
    """kuls/layout/gen.py takes every spacing/width/enclosure from the rule table or the frame constants:
    no decimal-um literal and no nm-sized integer literal in it."""
    tree = ast.parse((ROOT / "kuls/layout/gen.py").read_text())
    allowed_float = {0.001, 1e-6, 1e-9}
    bad = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            v = node.value
            if isinstance(v, float) and v not in allowed_float:
                bad.append((node.lineno, v))
            if isinstance(v, int) and v >= 20 and v != 1000:
                bad.append((node.lineno, v))
    assert not bad, f"literal dimensions in kuls/layout/gen.py: {bad}"
