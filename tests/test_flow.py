"""The pending list's file format and the release gate on the repository (tests/test_pending.py: how the list is
generated from the catalogue, the targets and the results)."""
import subprocess
import sys

import pytest

from kuls.flow import pending

ROW = "{id: x, kind: view, item: f, target: t, measured: m, issue: 2}"


def test_pending_list_loads_and_names_every_field(root):
    rows = pending.load(root / pending.PENDING)
    for r in rows:
        assert all(r[f] for f in pending.FIELDS)
        if r["kind"] == "figure":
            assert all(f in r for f in pending.FIGURE_FIELDS)


def test_pending_row_without_measured_figure_is_rejected(tmp_path):
    p = tmp_path / "p.yaml"
    p.write_text("- {id: x, kind: view, item: f, target: '1 V', issue: 2}\n")
    with pytest.raises(pending.PendingError, match="lacks measured"):
        pending.load(p)


def test_figure_row_without_its_source_is_rejected(tmp_path):
    p = tmp_path / "p.yaml"
    p.write_text("- {id: x, kind: figure, item: f, target: '<= 1 V', measured: 1.2 V, value: 1.2, key: k, issue: 5}\n")
    with pytest.raises(pending.PendingError, match="lacks source"):
        pending.load(p)


def test_pending_duplicate_id_is_rejected(tmp_path):
    p = tmp_path / "p.yaml"
    p.write_text(f"- {ROW}\n- {ROW}\n")
    with pytest.raises(pending.PendingError, match="twice"):
        pending.load(p)


def test_release_refused_while_rows_pending(root):
    rows = pending.generate(root)
    rc = subprocess.call([sys.executable, "-m", "kuls.flow.pending", "--release"], cwd=root,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    assert rc == (1 if rows else 0)


def test_render_lists_every_row():
    rows = [{"id": "figure/c/a", "kind": "figure", "item": "c: f", "target": "<= 1 V", "measured": "1.1 V", "issue": 5},
            {"id": "view/c/lef", "kind": "view", "item": "c: LEF", "target": "t", "measured": "m", "issue": 7},
            {"id": "liberty/c/slow", "kind": "liberty", "item": "c: slow", "target": "t", "measured": "m", "issue": 9}]
    text = pending.render(rows)
    assert "figure/c/a: c: f; target <= 1 V; measured 1.1 V (issue 5)" in text
    assert "  - c not built: view lef; liberty slow (issues 7, 9)" in text
    assert text.startswith("PENDING: 3 row(s): 1 figure(s) not met, 2 catalogue item(s) not built")
    assert pending.render([]) == "PENDING: none"
