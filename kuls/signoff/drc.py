"""Kit DRC sign-off: run the kit's run_drc.py (full deck incl. the maximal rules, no density) and judge it.

    python -m kuls.signoff.drc --gds build/X/X.gds --top X [--name X] [--run-dir DIR]

Counts the <item> entries of every lyrdb the run wrote, writes build/results/drc_<name>.json
({"name", "gds", "top", "violations", "by_rule", "clean", ...}) and exits 1 on any violation (or a failed run).
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path
from typing import Dict, Optional

from kuls.signoff import write_result

REPO = Path(__file__).resolve().parents[2]


def kit_tech() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def python_exe() -> str:
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def count_lyrdb(path: Path) -> Counter:
    """Violations per rule (category) in a KLayout report database."""
    return count_lyrdb_text(Path(path).read_text())


def count_lyrdb_text(text: str) -> Counter:
    """Violations per rule (category) in the text of a KLayout report database."""
    root = ET.fromstring(text)
    c: Counter = Counter()
    items = root.find("items")
    if items is None:
        return c
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        c[cat] += 1
    return c


def run_drc(gds: Path, top: str, run_dir: Path, mp: int = 1, timeout: int = 900, tries: int = 3) -> Dict:
    """Run the deck; a run that ends without its merged report (KLayout has been seen to crash while
    tearing down after writing its reports) is run again, up to `tries` times, and the count is recorded."""
    res: Dict = {}
    for i in range(tries):
        res = _run_drc_once(gds, top, run_dir, mp, timeout)
        res["attempts"] = i + 1
        if res["merged"]:
            break
    return res


def _run_drc_once(gds: Path, top: str, run_dir: Path, mp: int, timeout: int) -> Dict:
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    cmd = [python_exe(), str(kit_tech() / "drc" / "run_drc.py"), f"--path={gds}", f"--topcell={top}",
           "--no_density", f"--mp={mp}", "--density_thr=1", f"--run_dir={run_dir}"]
    # --density_thr also sets each deck's KLayout `threads` (default: all CPUs): 1, so --mp is the load
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True, timeout=timeout)
    (run_dir / "run_drc.stdout.txt").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    # the merged report (_full) repeats the per-deck ones: count it alone when present
    full = [d for d in dbs if d.name.endswith("_full.lyrdb")]
    use = full or dbs
    by_rule: Counter = Counter()
    for d in use:
        by_rule += count_lyrdb(d)
    n = sum(by_rule.values())
    ok_run = bool(full)
    return {
        "gds": str(gds), "top": top, "run_dir": str(run_dir), "command": " ".join(cmd),
        "exit_code": p.returncode, "reports": [str(d) for d in use], "violations": n,
        "by_rule": dict(sorted(by_rule.items())), "seconds": round(time.time() - t0, 1),
        "clean": ok_run and n == 0 and p.returncode == 0,
        "merged": bool(full),
        "error": None if ok_run else f"run_drc.py ended (exit {p.returncode}) without its merged report",
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--name", default=None)
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--results-dir", default=None, help="where the json goes (default build/results)")
    ap.add_argument("--mp", type=int, default=1)
    a = ap.parse_args(argv)
    name = a.name or a.top
    run_dir = Path(a.run_dir) if a.run_dir else REPO / "build" / "drc" / name
    res = run_drc(Path(a.gds), a.top, run_dir, mp=a.mp)
    out = write_result("drc", name, res, Path(a.results_dir) if a.results_dir else None)
    status = "CLEAN" if res["clean"] else "FAIL"
    print(f"DRC {name}: {status}, {res['violations']} violation(s) {res['by_rule']} ({res['seconds']} s) -> {out}")
    if res.get("error"):
        print("  error:", res["error"])
    return 0 if res["clean"] else 1


if __name__ == "__main__":
    sys.exit(main())
