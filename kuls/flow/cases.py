"""The issues' cases (../shared/cases/<case>/run.sh), run as CI's `cases` step: every one must exit 0.

    python -m kuls.flow.cases [--dir ../shared/cases] [--only c-lvs-portswap ...]

A case runs from the project root, on what the earlier CI steps built (the GDS, the tool environments). A case
whose precondition is the whole library built (`make -q library` exits 0: NEEDS_LIBRARY) runs instead in a
scratch copy of the tracked files after `make -t library`, which marks every file of the library made in
dependency order without running a tool (tests/test_make.py does the same): such a case asks make about the
dependency graph only, and a full build here would cost the characterisation of every cell again.
A missing case folder fails the step: nothing the issues ask CI to run is skipped.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT.parent / "shared" / "cases"
# cases whose run.sh starts from `make library` done (it checks `make -q library` first)
NEEDS_LIBRARY = {"c-report-deps"}


def _make(repo: Path, *args: str) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", *args], cwd=repo, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def built_copy(dst: Path) -> Path:
    """The tracked files copied to dst, then `make -t library` there: the state after a full build."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for rel in filter(None, files.stdout.split("\0")):
        src = ROOT / rel
        if src.is_file():
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / rel)
    made = []
    for var in ("LIBRARY_FILES", "SETUP_MAIN", "SETUP_HDL21", "SETUP_KPEX"):
        r = _make(dst, "-s", f"print-{var}")
        if r.returncode:
            raise RuntimeError(f"make print-{var}: {r.stderr.strip()}")
        made += r.stdout.split()
    for rel in made:
        (dst / rel).parent.mkdir(parents=True, exist_ok=True)
    r = _make(dst, "-t", "library")
    if r.returncode:
        raise RuntimeError(f"make -t library: {r.stdout}{r.stderr}")
    return dst


def run_case(case: Path) -> tuple[int, str, float]:
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix=f"kuls_{case.name}_") as tmp:
        cwd = built_copy(Path(tmp) / "repo") if case.name in NEEDS_LIBRARY else ROOT
        p = subprocess.run(["bash", str(case / "run.sh")], cwd=cwd, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout + p.stderr, time.monotonic() - t0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", default=str(CASES))
    ap.add_argument("--only", nargs="*")
    a = ap.parse_args(argv)
    root = Path(a.dir).resolve()
    if not root.is_dir():
        print(f"cases: no folder {root} (CI runs with ../shared beside the checkout)")
        return 1
    cases = [c for c in sorted(root.iterdir()) if (c / "run.sh").is_file() and (not a.only or c.name in a.only)]
    if not cases:
        print(f"cases: no case with a run.sh under {root}")
        return 1
    rc = 0
    for case in cases:
        print(f"case {case.name}: running{' in a built scratch copy' if case.name in NEEDS_LIBRARY else ''}",
              flush=True)
        code, out, dt = run_case(case)
        print(out.rstrip())
        print(f"case {case.name}: {'PASS' if code == 0 else f'FAIL (exit {code})'} in {dt:.1f} s", flush=True)
        rc |= code != 0
    return rc


if __name__ == "__main__":
    sys.exit(main())
