"""Kit LVS sign-off: the kit's run_lvs.py (--run_mode=deep) against an M-style CDL, judged from its report.

    python -m kuls.signoff.lvs --gds build/X/X.gds --cdl cells/X/X.cdl --top X [--name X] [--run-dir DIR]

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from its log:
"Congratulations! Netlists match." -> match; "Netlists don't match" (or neither) -> mismatch.
Writes build/results/lvs_<name>.json and exits 1 unless the netlists match.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import Dict, Optional

from kuls.signoff import write_result

REPO = Path(__file__).resolve().parents[2]
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


def kit_tech() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def python_exe() -> str:
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def check_cdl(cdl: Path, top: str) -> None:
    """The kit's LVS reads X-instance device lines as empty circuits: insist on M device lines."""
    text = Path(cdl).read_text()
    inside = False
    n_m = 0
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            inside = t[1] == top
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[0][0] in "xX":
            raise ValueError(f"{cdl}: {top} has X-instance line {t[0]!r}; the kit LVS needs M-style devices")
        elif inside and t[0][0] in "mM":
            n_m += 1
    if n_m == 0:
        raise ValueError(f"{cdl}: no M device lines in subckt {top}")


def judge(log_text: str) -> str:
    if MATCH in log_text:
        return "match"
    if MISMATCH in log_text:
        return "mismatch"
    return "error"


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, timeout: int = 900) -> Dict:
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    check_cdl(cdl, top)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    cmd = [python_exe(), str(kit_tech() / "lvs" / "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True, timeout=timeout)
    out = p.stdout + "\n--- stderr ---\n" + p.stderr
    (run_dir / "run_lvs.stdout.txt").write_text(out)
    logs = sorted(run_dir.glob("*.log"))
    text = out + "".join(l.read_text(errors="replace") for l in logs)
    verdict = judge(text)
    return {
        "gds": str(gds), "cdl": str(cdl), "top": top, "run_dir": str(run_dir), "command": " ".join(cmd),
        "exit_code": p.returncode, "logs": [str(l) for l in logs], "verdict": verdict,
        "match": verdict == "match", "seconds": round(time.time() - t0, 1),
        "lvsdb": [str(x) for x in run_dir.glob("*.lvsdb")],
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--name", default=None)
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--results-dir", default=None, help="where the json goes (default build/results)")
    a = ap.parse_args(argv)
    name = a.name or a.top
    run_dir = Path(a.run_dir) if a.run_dir else REPO / "build" / "lvs" / name
    res = run_lvs(Path(a.gds), Path(a.cdl), a.top, run_dir)
    out = write_result("lvs", name, res, Path(a.results_dir) if a.results_dir else None)
    print(f"LVS {name}: {res['verdict'].upper()} ({res['seconds']} s) -> {out}")
    return 0 if res["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
