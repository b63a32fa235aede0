"""The Makefile's checks over several cells fail when exactly one cell fails, wherever it stands.

Each loop target of mk/*.mk (a check or a run over CELLS, SHIFTERS or DRIVE_CELLS: `rc=0; for c ...; || rc=1`
or `|| exit 1`) is run by make in a scratch copy of the Makefile, with three cells and PY/PYH a stand-in that
fails for one of them (first, middle, last): the target must exit non-zero; with no failing cell it must exit 0
(so the stand-in alone does not fail it). The target's prerequisites are taken as made (`-o`), so no tool runs.
drc-mixed's two arrays (the shifters', the row cells') are its items. CI runs drc, lvs, lvs-magic, lefcheck,
pinaccess and xor one cell per make (kuls.flow.ci.run_per_cell, tests/test_minmax_signoff.py); the others whole.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ka", "kb", "kc"]
# every loop target of mk/*.mk, and the variable its loop walks
LOOPS = {"drc": "CELLS", "lvs": "CELLS", "lvs-magic": "CELLS", "lefcheck": "CELLS", "pinaccess": "CELLS",
         "xor": "CELLS", "viewcheck": "CELLS", "indep": "CELLS", "netlist-check": "CELLS", "capcheck": "SHIFTERS",
         "bench-check": "SHIFTERS", "mc": "SHIFTERS", "mc-ci": "SHIFTERS", "vmin": "SHIFTERS",
         "vmin-check": "SHIFTERS", "indep-bench": "SHIFTERS", "drive": "DRIVE_CELLS", "drive-check": "DRIVE_CELLS"}
# the stand-in for the Python of the tool environments: logs its call, fails when FAKE_BAD is one of its words or a
# folder of a path it is given
FAKE = """#!/bin/sh
echo "$*" >> "$FAKE_LOG"
[ -n "$FAKE_BAD" ] || exit 0
case " $* " in *" $FAKE_BAD "*|*"/$FAKE_BAD/"*) exit 1;; esac
exit 0
"""


@pytest.fixture(scope="module")
def scratch(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("loops")
    shutil.copy2(ROOT / "Makefile", d / "Makefile")
    shutil.copytree(ROOT / "mk", d / "mk")
    shutil.copytree(ROOT / "docs", d / "docs")
    (d / "fake.sh").write_text(FAKE)
    (d / "fake.sh").chmod(0o755)
    return d


def _make(d: Path, *args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    e = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    e.update(env or {})
    return subprocess.run(["make", "--no-print-directory", *args], cwd=d, env=e, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)


def run_loop(d: Path, target: str, cells: list[str], bad: str | None, extra=()) -> subprocess.CompletedProcess:
    """`make target` over `cells` with the stand-in failing for `bad`; every prerequisite taken as made."""
    over = [f"CELLS={' '.join(cells)}", f"DRIVE_CELLS={' '.join(cells)}", f"PY={d / 'fake.sh'}",
            f"PYH={d / 'fake.sh'}", *extra]
    db = _make(d, "-p", "-q", target, *over).stdout
    line = next((ln for ln in db.splitlines() if ln.startswith(f"{target}:")), None)
    assert line is not None, f"make has no rule for {target}"
    olds = [a for p in line.split(":", 1)[1].replace("|", " ").split() for a in ("-o", p)]
    log = d / f"calls_{target}.log"
    log.unlink(missing_ok=True)
    return _make(d, "-s", target, *over, *olds, env={"FAKE_LOG": str(log), "FAKE_BAD": bad or ""})


def test_every_loop_target_is_listed():
    """Every target of mk/*.mk whose recipe walks a list of cells is one of LOOPS."""
    found = set()
    for mk in sorted((ROOT / "mk").glob("*.mk")):
        target = None
        for line in mk.read_text().splitlines():
            m = re.match(r"^([a-z][a-z0-9-]*):", line)
            if m:
                target = m.group(1)
            elif line.startswith("\t") and target and re.search(r"for c in \$\((CELLS|SHIFTERS|DRIVE_CELLS)\)", line):
                found.add(target)
    assert found == set(LOOPS), (found - set(LOOPS), set(LOOPS) - found)


def _netlists(d: Path, bad: str | None) -> None:
    """netlist-check compares each cell's committed netlists with the export: equal, but for `bad`."""
    for c in CELLS:
        for ext in ("cdl", "spice"):
            for folder in (d / "cells" / c, d / "build" / "circuit" / "export"):
                folder.mkdir(parents=True, exist_ok=True)
            (d / "cells" / c / f"{c}.{ext}").write_text(f"* {c}\n")
            (d / "build" / "circuit" / "export" / f"{c}.{ext}").write_text(f"* {c}{' changed' if c == bad else ''}\n")


@pytest.mark.parametrize("target", sorted(LOOPS))
def test_loop_passes_when_every_cell_passes(scratch, target):
    if target == "netlist-check":
        _netlists(scratch, None)
    r = run_loop(scratch, target, CELLS, None)
    assert r.returncode == 0, r.stdout + r.stderr
    calls = (scratch / f"calls_{target}.log").read_text()
    assert all(re.search(rf"(^|[ /]){c}([ /]|$)", calls, re.M) for c in CELLS), calls


@pytest.mark.parametrize("where", ["first", "middle", "last"])
@pytest.mark.parametrize("target", sorted(LOOPS))
def test_loop_fails_when_exactly_one_cell_fails(scratch, target, where):
    bad = {"first": CELLS[0], "middle": CELLS[1], "last": CELLS[2]}[where]
    if target == "netlist-check":
        _netlists(scratch, bad)
        r = run_loop(scratch, target, CELLS, None)
    else:
        r = run_loop(scratch, target, CELLS, bad)
    assert r.returncode != 0, f"make {target} passed with {bad} failing:\n{r.stdout}{r.stderr}"


@pytest.mark.parametrize("bad", [None, "kuls_shifters_arr_mixed", "kuls_row_arr_mixed"])
def test_drc_mixed_fails_when_exactly_one_array_fails(scratch, bad):
    """drc-mixed's items are its two arrays (the shifters', the row cells' with both fills)."""
    cells = ["kuls_tscwls_x1", "kuls_wls_x1", "kuls_tap", "kuls_fill_x1", "kuls_fill_x2"]
    r = run_loop(scratch, "drc-mixed", cells, bad)
    calls = (scratch / "calls_drc-mixed.log").read_text()
    assert "--top kuls_shifters_arr_mixed" in calls and "--top kuls_row_arr_mixed" in calls, calls
    assert (r.returncode == 0) == (bad is None), (bad, r.stdout + r.stderr)
