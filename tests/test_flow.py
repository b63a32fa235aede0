"""The pending list and the release gate."""
import subprocess
import sys

import pytest

from kuls.flow import pending


def test_pending_list_loads_and_names_every_field(tmp_path):
    rows = pending.load()
    for r in rows:
        assert all(r[f] for f in pending.FIELDS)


def test_pending_row_without_measured_figure_is_rejected(tmp_path):
    p = tmp_path / "p.yaml"
    p.write_text("- {id: x, figure: f, target: '1 V', issue: 2}\n")
    with pytest.raises(pending.PendingError, match="measured"):
        pending.load(p)


def test_pending_duplicate_id_is_rejected(tmp_path):
    p = tmp_path / "p.yaml"
    row = "{id: x, figure: f, target: t, measured: m, issue: 2}"
    p.write_text(f"- {row}\n- {row}\n")
    with pytest.raises(pending.PendingError, match="twice"):
        pending.load(p)


def test_release_refused_while_rows_pending(root):
    rows = pending.load()
    rc = subprocess.call([sys.executable, "-m", "kuls.flow.pending", "--release"], cwd=root,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    assert rc == (1 if rows else 0)


def test_render_lists_every_row():
    rows = [{"id": "a", "figure": "f", "target": "t", "measured": "m", "issue": 2}]
    text = pending.render(rows)
    assert "a: f; target t; measured m" in text and "1 figure" in text
    assert pending.render([]) == "PENDING: none"
