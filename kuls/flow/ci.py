"""The sign-off run CI makes: every step in order, each timed, each failing the run on a miss.

A step is a make target; its output goes to build/ci/<step>.log and its tail is printed when it fails.
The run goes on after a failed step (later steps then fail on the missing input, which the log says),
so that one CI run reports every miss. The pending list is printed first and last.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from kuls.flow import pending

ROOT = Path(__file__).resolve().parents[2]

# (make target, what it proves) — the order is the data flow: source -> layout -> sign-off -> views -> block
STEPS = [
    ("netlist-check", "rebuild the schematics from the Hdl21 sources; committed CDL/SPICE equal them"),
    ("cells", "rebuild every cell's GDS from its stick diagram"),
    ("drc", "kit DRC (--no_density): cell alone and abutment arrays"),
    ("drc-mixed", "kit DRC of the array mixing every shifter, each beside each other in all orientations, and of "
                  "every cell beside every other, abutted and with each fill between"),
    ("lvs", "kit LVS (deep) against the Hdl21 schematic, its subckt port order against the interface read from "
            "the layout; each well and the substrate on its supply (the ties, read with the kit's LVS deck files: "
            "the whole verdict of a cell without devices)"),
    ("lvs-magic", "Magic extraction + Netgen LVS (kit setup) against the Hdl21 SPICE, its subckt port order "
                  "against the interface read from Magic's extraction; pin shapes rectangles; a cell without "
                  "devices: ports and ties from Magic's extraction"),
    ("pex", "parasitic extraction (klayout-pex)"),
    ("capcheck", "the extraction read a second way: each net's and the total capacitance within 0.55..1.10 x "
                 "Magic's extraction of the same GDS"),
    ("bench-check", "paper bench on the extracted netlist, mos_tt and mos_ss: the committed records within 0.1 %"),
    ("drive-check", "each xN into N x 100 fF against its x1 into 100 fF: the committed ratio within 0.1 %"),
    ("mc-ci", "local-mismatch Monte Carlo at tt VDDL 0.30 V, fixed seeds (central cell 20 samples, other shifters 8): every sample converts"),
    ("vmin-check", "lowest converting VDDL (3 cases): the committed figure pinned to 5 mV by two runs, every spot point above it converts"),
    ("lefcheck", "LEF regenerated equals committed; pins lie on their shapes; DIRECTION/USE, OBS cover and "
                 "antenna areas read from the schematic and the GDS"),
    ("viewcheck", "Liberty re-characterised within 1 %/0.5 ps; Verilog from it, its function simulated against "
                  "the netlist; OpenSTA reads it"),
    ("indep", "independent re-simulation of the Liberty entries"),
    ("indep-bench", "independent re-simulation of the report's bench figures"),
    ("compare-check", "TSCWLS x1 against WLS x1 on the same bench (VDDL 0.30/0.40/0.60 V, mos_tt): the committed "
                      "compare.json within its 0.1 %, report and vmin section current"),
    ("pinaccess", ">= 2 on-grid Metal2 access points per signal pin; OpenROAD finds the same points"),
    ("figcheck", "every number of the reports, datasheets and pending list traced to its result file or view"),
    ("xor", "not a kit cell: Activ/GatPoly/Metal1 XOR against every sg13g2_stdcell cell"),
    ("block", "OpenROAD block: corners and RC read back from the flow logs, timing and DRV judged, route clean, "
               "kit DRC and LVS on the merged GDS"),
    ("pytest", "unit tests, gate cases just past each limit, damaged copies"),
    ("cases", "the issues' cases (../shared/cases/*/run.sh): each exits 0"),
]


# steps whose tool runs one thread per cell (kit DRC --mp=1, LVS, Magic, OpenROAD pin access, XOR, LEF checks):
# CI runs one `make <step> CELLS=<cell>` per cell, NUM_CORES at a time; each cell's files are its own
CELL_PARALLEL = {"drc", "lvs", "lvs-magic", "lefcheck", "pinaccess", "xor"}


def step_cells(target: str) -> list[str]:
    """The cells a step loops over, as the Makefile says (`make -s print-CELLS`)."""
    out = subprocess.run(["make", "--no-print-directory", "-s", "print-CELLS"], cwd=ROOT, text=True,
                         capture_output=True, check=True).stdout
    return out.split()


def run_per_cell(target: str, log: Path, jobs: int) -> int:
    """`make <target> CELLS=<cell>` for every cell, `jobs` at a time (one core each); the step's log holds each
    cell's output in turn; the step fails if any cell does."""
    from concurrent.futures import ThreadPoolExecutor

    def one(cell):
        clog = log.with_name(f"{target}_{cell}.log")
        with clog.open("w") as fh:
            rc = subprocess.call(["make", "--no-print-directory", target, f"CELLS={cell}", "NUM_CORES=1"],
                                 cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        return cell, rc, clog

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        done = list(ex.map(one, step_cells(target)))
    with log.open("w") as fh:
        for cell, rc, clog in done:
            fh.write(f"==== {target} CELLS={cell}: exit {rc}\n{clog.read_text(errors='replace')}")
    return max((rc for _, rc, _ in done), default=0)


def run_step(target: str, logdir: Path, jobs: str) -> tuple[bool, float]:
    log = logdir / f"{target}.log"
    if target == "pytest":
        # one worker per core, each test module whole on one worker (module fixtures build a cell once)
        cmd = [str(ROOT / "build/venv/bin/python"), "-m", "pytest", "-q", "-p", "no:cacheprovider",
               "-n", str(jobs), "--dist", "loadfile", "tests"]
    else:
        cmd = ["make", "--no-print-directory", target, f"NUM_CORES={jobs}"]
    t0 = time.monotonic()
    if target in CELL_PARALLEL:
        rc = run_per_cell(target, log, int(jobs))
    else:
        with log.open("w") as fh:
            rc = subprocess.call(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    dt = time.monotonic() - t0
    if rc != 0 or target == "pytest":
        lines = log.read_text(errors="replace").splitlines()
        print(f"---- {target}: last lines of {log.relative_to(ROOT)}")
        print("\n".join(lines[-40:]))
    return rc == 0, dt


def pending_list() -> tuple[str, bool]:
    """The pending list as the catalogue and results give it, and whether docs/pending.yaml is that list.
    A catalogue or result file that cannot be read is printed and fails the run, without stopping the steps."""
    try:
        rows = pending.generate()
        text = pending.render(rows)
        path = ROOT / pending.PENDING
        if not path.is_file() or path.read_text() != pending.dump(rows):
            return text + f"\n{pending.PENDING} is stale: run `make pending` and commit it", False
        return text, True
    except Exception as e:      # printed, and the run fails
        return f"PENDING: the list cannot be generated: {type(e).__name__}: {e}", False


def tracked_changes() -> list[str]:
    """Committed files the run changed: a sign-off step reads the committed results and views, it never writes
    them (a step that did would compare a file with itself, and another machine's last digits would differ)."""
    try:
        out = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, text=True,
                             capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        return [f"git status failed: {e}"]
    return [line for line in out.splitlines() if line.strip()]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--only", nargs="*", help="run only these steps")
    ap.add_argument("--cores", default=os.environ.get("NUM_CORES", "2"))
    args = ap.parse_args(argv)
    logdir = ROOT / "build" / "ci"
    logdir.mkdir(parents=True, exist_ok=True)
    text, _ = pending_list()
    print(text, flush=True)
    before = set(tracked_changes())
    results = []
    for target, what in STEPS:
        if args.only and target not in args.only:
            continue
        print(f"== {target}: {what}", flush=True)
        ok, dt = run_step(target, logdir, args.cores)
        results.append((target, ok, dt))
        print(f"== {target}: {'PASS' if ok else 'FAIL'} in {dt:.1f} s", flush=True)
    print("\nstep times:")
    for target, ok, dt in results:
        print(f"  {target:<10} {'PASS' if ok else 'FAIL'} {dt:8.1f} s")
    print(f"  {'total':<10}      {sum(r[2] for r in results):8.1f} s")
    text, pending_ok = pending_list()
    print(text)
    npass = sum(1 for r in results if r[1])
    nfail = len(results) - npass
    stale = "" if pending_ok else "; the pending list is stale or unreadable"
    written = sorted(set(tracked_changes()) - before)
    for line in written:
        print(f"CI changed a committed file: {line}")
    wrote = f"; {len(written)} committed file(s) changed by the run" if written else ""
    print(f"steps: {npass} passed, {nfail} failed{stale}{wrote}")
    return 0 if nfail == 0 and pending_ok and not written else 1


if __name__ == "__main__":
    sys.exit(main())
