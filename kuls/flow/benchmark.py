"""CI's cost per cell and per step, reported (never asserted): `make benchmark`.

CI (`make test`, kuls/flow/ci.py) runs its steps over every cell of CELLS, within a bound of 60 minutes at
NUM_CORES=2. To plan the next cells against that bound, each step that loops over the cells is run here for one
cell at a time (`make STEP CELLS=<cell>`), so that a cell's cost is the sum of its steps; the steps that serve the
whole library (LIBRARY_WIDE: figcheck, block, pytest) are run once, for all cells. The runs are made as CI makes
them: in a fresh copy of the working tree's tracked files (build/benchmark/repo: an empty build/, no cached runs,
the tool environments linked), NUM_CORES jobs, one thread per tool run. A failed step is timed and marked: its
time may be short of what a passing run costs.

    python -m kuls.flow.benchmark [--cores 2] [--cells C ...] [--steps S ...] [--library]

--library also times each cell's library build in a second fresh copy, stage by stage (LIBRARY_STAGES).
Writes build/results/benchmark.json and prints the table; logs in build/benchmark/logs/.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kuls.flow.ci import ROOT, STEPS

BOUND_S = 3600.0                                # CI's bound, at NUM_CORES=2
LIBRARY_WIDE = ("figcheck", "block", "pytest", "cases")  # steps that read or build the whole library, run once
LIBRARY_STAGES = ("netlists", "cells", "lef", "pex", "bench", "char", "views", "report")
VENVS = ("venv", "venv-hdl21", "venv-kpex")
WORK = ROOT / "build" / "benchmark"


def per_cell_steps() -> list[str]:
    return [t for t, _ in STEPS if t not in LIBRARY_WIDE]


def make_vars(name: str) -> list[str]:
    out = subprocess.run(["make", "--no-print-directory", "-s", f"print-{name}"], cwd=ROOT, text=True,
                         capture_output=True, stdin=subprocess.DEVNULL, check=True).stdout
    return out.split()


def fresh_copy(dst: Path) -> Path:
    """The working tree's tracked files in `dst`, committed there (tests read git), venvs linked, `make setup`."""
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, text=True, capture_output=True,
                           check=True).stdout.split("\0")
    for rel in filter(None, names):
        src = ROOT / rel
        if src.is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / rel, follow_symlinks=False)
    (dst / "build").mkdir()
    for v in VENVS:
        (dst / "build" / v).symlink_to((ROOT / "build" / v).resolve())
    env = dict(os.environ, GIT_AUTHOR_NAME="benchmark", GIT_AUTHOR_EMAIL="benchmark@localhost",
               GIT_COMMITTER_NAME="benchmark", GIT_COMMITTER_EMAIL="benchmark@localhost")
    for cmd in (["git", "init", "-q"], ["git", "add", "-A"], ["git", "commit", "-q", "-m", "benchmark copy"],
                ["make", "--no-print-directory", "setup"]):
        subprocess.run(cmd, cwd=dst, env=env, check=True, capture_output=True, stdin=subprocess.DEVNULL)
    return dst


def run(repo: Path, target: str, log: Path, cores: str, cells: str | None, extra: list[str] = ()) -> tuple[bool, float]:
    """One make target (or the test suite) in `repo`, as CI runs it; wall seconds."""
    if target == "pytest":
        cmd = [str(repo / "build/venv/bin/python"), "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"]
    else:
        cmd = ["make", "--no-print-directory", target, f"NUM_CORES={cores}", *extra]
        if cells:
            cmd.append(f"CELLS={cells}")
    log.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, NUM_CORES=cores, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    with log.open("w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        rc = subprocess.call(cmd, cwd=repo, env=env, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return rc == 0, time.monotonic() - t0


def row(step: str, ok: bool, dt: float) -> dict:
    return {"step": step, "ok": ok, "seconds": round(dt, 1)}


def ci_costs(cells: list[str], steps: list[str], wide: list[str], cores: str) -> tuple[dict, list]:
    repo = fresh_copy(WORK / "repo")
    per_cell: dict[str, list[dict]] = {}
    for cell in cells:
        per_cell[cell] = []
        for step in steps:
            ok, dt = run(repo, step, WORK / "logs" / cell / f"{step}.log", cores, cell)
            per_cell[cell].append(row(step, ok, dt))
            print(f"  {cell:<16} {step:<14} {'ok' if ok else 'FAIL'} {dt:8.1f} s", flush=True)
    library_wide = []
    for step in wide:
        ok, dt = run(repo, step, WORK / "logs" / "library" / f"{step}.log", cores, None)
        library_wide.append(row(step, ok, dt))
        print(f"  {'(all cells)':<16} {step:<14} {'ok' if ok else 'FAIL'} {dt:8.1f} s", flush=True)
    return per_cell, library_wide


def library_costs(cells: list[str], cores: str) -> dict:
    """Each cell's library build from a fresh copy, stage by stage: the first stage taken as if the cell's Hdl21
    source had changed (-W), so every later stage has its whole work to do."""
    repo = fresh_copy(WORK / "repo-library")
    out = {}
    for cell in cells:
        out[cell] = []
        for stage in LIBRARY_STAGES:
            extra = ["-W", f"cells/{cell}/{cell}.py"] if stage == LIBRARY_STAGES[0] else []
            ok, dt = run(repo, stage, WORK / "logs" / "library-build" / cell / f"{stage}.log", cores, cell, extra)
            out[cell].append(row(stage, ok, dt))
            print(f"  {cell:<16} {stage:<14} {'ok' if ok else 'FAIL'} {dt:8.1f} s  (library build)", flush=True)
    return out


def summary(per_cell: dict, library_wide: list, bound_s: float = BOUND_S) -> dict:
    totals = {c: round(sum(r["seconds"] for r in rows), 1) for c, rows in per_cell.items()}
    complete = [c for c, rows in per_cell.items() if rows and all(r["ok"] for r in rows)]
    wide_s = round(sum(r["seconds"] for r in library_wide), 1)
    projected = round(wide_s + sum(totals.values()), 1)
    mean = round(sum(totals[c] for c in complete) / len(complete), 1) if complete else None
    more = int((bound_s - projected) // mean) if mean else None
    return {"per_cell_s": totals, "complete_cells": complete, "library_wide_s": wide_s, "projected_s": projected,
            "bound_s": bound_s, "complete_cell_mean_s": mean, "more_cells_within_bound": more}


def table(per_cell: dict, library_wide: list, s: dict, cores: str, library: dict | None) -> str:
    cells = list(per_cell)
    w = max([16] + [len(c) + 2 for c in cells])
    steps = [r["step"] for r in next(iter(per_cell.values()), [])]
    head = f"{'CI step':<14}" + "".join(f"{c:>{w}}" for c in cells)
    lines = [f"CI cost per cell, seconds (each step run with CELLS=<cell>; NUM_CORES={cores}, "
             f"{os.cpu_count()} CPUs; * = step failed, its time may be short)", head, "-" * len(head)]
    for i, step in enumerate(steps):
        cols = "".join(f"{r['seconds']:>{w - 1}.1f}{' ' if r['ok'] else '*'}"
                       for r in (per_cell[c][i] for c in cells))
        lines.append(f"{step:<14}{cols}")
    lines.append("-" * len(head))
    lines.append(f"{'per cell':<14}" + "".join(f"{s['per_cell_s'][c]:>{w - 1}.1f}"
                                                f"{' ' if c in s['complete_cells'] else '*'}" for c in cells))
    if library_wide:
        lines.append("once for the library: " + ", ".join(
            f"{r['step']} {r['seconds']:.1f} s{'' if r['ok'] else '*'}" for r in library_wide)
            + f" = {s['library_wide_s']:.1f} s")
    lines.append(f"CI for these {len(cells)} cell(s): {s['projected_s']:.0f} s = {s['projected_s'] / 60:.1f} min "
                 f"of the {s['bound_s'] / 60:.0f} min bound")
    if s["complete_cell_mean_s"]:
        lines.append(f"a cell whose steps all pass costs {s['complete_cell_mean_s']:.0f} s "
                     f"(mean of {', '.join(s['complete_cells'])}): {max(s['more_cells_within_bound'], 0)} more such "
                     f"cell(s) fit within the bound")
    else:
        lines.append("no cell passed every step: no cost per complete cell to plan with")
    if library:
        lines.append("")
        lines.append("library build per cell, seconds: " + "; ".join(
            f"{c} " + " + ".join(f"{r['stage']} {r['seconds']:.0f}{'' if r['ok'] else '*'}" for r in rows)
            + f" = {sum(r['seconds'] for r in rows):.0f}" for c, rows in library.items()))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cores", default=os.environ.get("NUM_CORES", "2"))
    ap.add_argument("--cells", nargs="+", help="default: CELLS of the Makefile")
    ap.add_argument("--steps", nargs="+", help="only these CI steps (default: all of kuls/flow/ci.py)")
    ap.add_argument("--library", action="store_true", help="also time each cell's library build, stage by stage")
    a = ap.parse_args(argv)
    cells = a.cells or make_vars("CELLS")
    known = [t for t, _ in STEPS]
    unknown = [s for s in a.steps or [] if s not in known]
    if unknown:
        ap.error(f"not CI steps: {' '.join(unknown)} (kuls/flow/ci.py has {' '.join(known)})")
    steps = [s for s in per_cell_steps() if not a.steps or s in a.steps]
    wide = [s for s in LIBRARY_WIDE if not a.steps or s in a.steps]
    print(f"benchmark: {len(steps)} step(s) for each of {' '.join(cells)}, then {' '.join(wide) or 'nothing'} once "
          f"(NUM_CORES={a.cores})", flush=True)
    per_cell, library_wide = ci_costs(cells, steps, wide, a.cores)
    library = None
    if a.library:
        library = {c: [{"stage": r["step"], "ok": r["ok"], "seconds": r["seconds"]} for r in rows]
                   for c, rows in library_costs(cells, a.cores).items()}
    s = summary(per_cell, library_wide)
    print()
    print(table(per_cell, library_wide, s, a.cores, library))
    out = ROOT / "build" / "results" / "benchmark.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({
        "schema": "kuls.benchmark/2", "when": time.strftime("%Y-%m-%d %H:%M:%S"), "host_cpus": os.cpu_count(),
        "num_cores": int(a.cores), "python": platform.python_version(), "cells": cells,
        "ci_steps_per_cell": per_cell, "ci_steps_library_wide": library_wide, **s,
        "library_build": library}, indent=1) + "\n")
    print(f"\nwrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
